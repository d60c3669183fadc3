* model_thresholds: the fifteen comparator thresholds, found together by successive approximation
* Included after the corner's header and the cells. Stage i's comparators H and L take their references from
* refgen as in the converter, and the extra comparator compares with VCM. The inputs sit on an ideal VCM, as the
* amplifiers' outputs do, and reach the comparators through 100 ohm. One clock edge gives each decision.

* supplies and references
vsup sup 0 {vdd}
rsup sup vdd 1
vrefp refp 0 {vcm+vr/2}
rrefp refp vrp 20
vrefn refn 0 {vcm-vr/2}
rrefn refn vrn 20
xref vrp vrn vcm vtp vtn 0 refgen
* Odd stages decide on LAT1 and even stages with the extra comparator on LAT2, 23.5 ns later, so each group
* kicks the reference lines on its own as in the converter, and the lines recover in between.
vlat1 lat1s 0 pulse(0 {vdd} 0.5n 0.3n 0.3n 40n 60n)
rlat1 lat1s lat1 50
vlat2 lat2s 0 pulse(0 {vdd} 24n 0.3n 0.3n 20n 60n)
rlat2 lat2s lat2 50

* reference and clock wiring of the seven stages
xwtp vtp 0 cparasitic C=140f
xwtn vtn 0 cparasitic C=140f
xwl1 lat1 0 cparasitic C=40f
xwl2 lat2 0 cparasitic C=40f
vcmin cmi 0 {vcm}
* the dummy comparator on stage 7's output also loads the references
xkd cmi cmi vtp vtn lat2 qd qbd vdd 0 comparator

* stage 1, high
vp1 sp1 cmi dc 0.05
vn1 sn1 cmi dc -0.05
rp1 sp1 ip1 100
rn1 sn1 in1 100
xk1 ip1 in1 vtp vtn lat1 q1 qb1 vdd 0 comparator
cq1 q1 0 10f
cqb1 qb1 0 10f
* stage 1, low
vp2 sp2 cmi dc -0.05
vn2 sn2 cmi dc 0.05
rp2 sp2 ip2 100
rn2 sn2 in2 100
xk2 ip2 in2 vtn vtp lat1 q2 qb2 vdd 0 comparator
cq2 q2 0 10f
cqb2 qb2 0 10f
* stage 2, high
vp3 sp3 cmi dc 0.05
vn3 sn3 cmi dc -0.05
rp3 sp3 ip3 100
rn3 sn3 in3 100
xk3 ip3 in3 vtp vtn lat2 q3 qb3 vdd 0 comparator
cq3 q3 0 10f
cqb3 qb3 0 10f
* stage 2, low
vp4 sp4 cmi dc -0.05
vn4 sn4 cmi dc 0.05
rp4 sp4 ip4 100
rn4 sn4 in4 100
xk4 ip4 in4 vtn vtp lat2 q4 qb4 vdd 0 comparator
cq4 q4 0 10f
cqb4 qb4 0 10f
* stage 3, high
vp5 sp5 cmi dc 0.05
vn5 sn5 cmi dc -0.05
rp5 sp5 ip5 100
rn5 sn5 in5 100
xk5 ip5 in5 vtp vtn lat1 q5 qb5 vdd 0 comparator
cq5 q5 0 10f
cqb5 qb5 0 10f
* stage 3, low
vp6 sp6 cmi dc -0.05
vn6 sn6 cmi dc 0.05
rp6 sp6 ip6 100
rn6 sn6 in6 100
xk6 ip6 in6 vtn vtp lat1 q6 qb6 vdd 0 comparator
cq6 q6 0 10f
cqb6 qb6 0 10f
* stage 4, high
vp7 sp7 cmi dc 0.05
vn7 sn7 cmi dc -0.05
rp7 sp7 ip7 100
rn7 sn7 in7 100
xk7 ip7 in7 vtp vtn lat2 q7 qb7 vdd 0 comparator
cq7 q7 0 10f
cqb7 qb7 0 10f
* stage 4, low
vp8 sp8 cmi dc -0.05
vn8 sn8 cmi dc 0.05
rp8 sp8 ip8 100
rn8 sn8 in8 100
xk8 ip8 in8 vtn vtp lat2 q8 qb8 vdd 0 comparator
cq8 q8 0 10f
cqb8 qb8 0 10f
* stage 5, high
vp9 sp9 cmi dc 0.05
vn9 sn9 cmi dc -0.05
rp9 sp9 ip9 100
rn9 sn9 in9 100
xk9 ip9 in9 vtp vtn lat1 q9 qb9 vdd 0 comparator
cq9 q9 0 10f
cqb9 qb9 0 10f
* stage 5, low
vp10 sp10 cmi dc -0.05
vn10 sn10 cmi dc 0.05
rp10 sp10 ip10 100
rn10 sn10 in10 100
xk10 ip10 in10 vtn vtp lat1 q10 qb10 vdd 0 comparator
cq10 q10 0 10f
cqb10 qb10 0 10f
* stage 6, high
vp11 sp11 cmi dc 0.05
vn11 sn11 cmi dc -0.05
rp11 sp11 ip11 100
rn11 sn11 in11 100
xk11 ip11 in11 vtp vtn lat2 q11 qb11 vdd 0 comparator
cq11 q11 0 10f
cqb11 qb11 0 10f
* stage 6, low
vp12 sp12 cmi dc -0.05
vn12 sn12 cmi dc 0.05
rp12 sp12 ip12 100
rn12 sn12 in12 100
xk12 ip12 in12 vtn vtp lat2 q12 qb12 vdd 0 comparator
cq12 q12 0 10f
cqb12 qb12 0 10f
* stage 7, high
vp13 sp13 cmi dc 0.05
vn13 sn13 cmi dc -0.05
rp13 sp13 ip13 100
rn13 sn13 in13 100
xk13 ip13 in13 vtp vtn lat1 q13 qb13 vdd 0 comparator
cq13 q13 0 10f
cqb13 qb13 0 10f
* stage 7, low
vp14 sp14 cmi dc -0.05
vn14 sn14 cmi dc 0.05
rp14 sp14 ip14 100
rn14 sn14 in14 100
xk14 ip14 in14 vtn vtp lat1 q14 qb14 vdd 0 comparator
cq14 q14 0 10f
cqb14 qb14 0 10f
* extra comparator
vp15 sp15 cmi dc 0
vn15 sn15 cmi dc -0
rp15 sp15 ip15 100
rn15 sn15 in15 100
xk15 ip15 in15 vcm vcm lat2 q15 qb15 vdd 0 comparator
cq15 q15 0 10f
cqb15 qb15 0 10f

* A tolerance of 1e-3 moved no threshold against 1e-4 and saves a third of the run. Each pass's operating point
* goes straight to gmin stepping: the direct Newton iteration failed in 43 of 51 passes of 17 runs at ss_cold,
* ss_hot and tt, and spends 100 iterations on each failure.
.option method=gear reltol=1e-3 noopiter
.control
set num_threads=1
save q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14 q15 qb15 vdd
let d1 = 0.1
let d2 = -0.1
let d3 = 0.1
let d4 = -0.1
let d5 = 0.1
let d6 = -0.1
let d7 = 0.1
let d8 = -0.1
let d9 = 0.1
let d10 = -0.1
let d11 = 0.1
let d12 = -0.1
let d13 = 0.1
let d14 = -0.1
let d15 = 0
let step = 0.024

* Each pass moves every input by step towards its comparator's trip point and halves the step, so three passes
* place each threshold within 6 mV across +-42 mV. Redundancy hides a threshold error far larger than that, and
* each pass costs a decision of sixteen comparators. The sources are altered in place, which keeps the circuit and
* its mismatch and saves the re-parse that alterparam and reset cost. Decisions live in each pass's plot, the
* search in const.
repeat 3
  let half = d1/2
  alter vp1 dc = $&half
  let half = -d1/2
  alter vn1 dc = $&half
  let half = d2/2
  alter vp2 dc = $&half
  let half = -d2/2
  alter vn2 dc = $&half
  let half = d3/2
  alter vp3 dc = $&half
  let half = -d3/2
  alter vn3 dc = $&half
  let half = d4/2
  alter vp4 dc = $&half
  let half = -d4/2
  alter vn4 dc = $&half
  let half = d5/2
  alter vp5 dc = $&half
  let half = -d5/2
  alter vn5 dc = $&half
  let half = d6/2
  alter vp6 dc = $&half
  let half = -d6/2
  alter vn6 dc = $&half
  let half = d7/2
  alter vp7 dc = $&half
  let half = -d7/2
  alter vn7 dc = $&half
  let half = d8/2
  alter vp8 dc = $&half
  let half = -d8/2
  alter vn8 dc = $&half
  let half = d9/2
  alter vp9 dc = $&half
  let half = -d9/2
  alter vn9 dc = $&half
  let half = d10/2
  alter vp10 dc = $&half
  let half = -d10/2
  alter vn10 dc = $&half
  let half = d11/2
  alter vp11 dc = $&half
  let half = -d11/2
  alter vn11 dc = $&half
  let half = d12/2
  alter vp12 dc = $&half
  let half = -d12/2
  alter vn12 dc = $&half
  let half = d13/2
  alter vp13 dc = $&half
  let half = -d13/2
  alter vn13 dc = $&half
  let half = d14/2
  alter vp14 dc = $&half
  let half = -d14/2
  alter vn14 dc = $&half
  let half = d15/2
  alter vp15 dc = $&half
  let half = -d15/2
  alter vn15 dc = $&half
  tran 10p 28n 0 1n
  let half = v(vdd)[0]/2
  meas tran q1 find v(q1) at=4n
  meas tran qb1 find v(qb1) at=4n
  let up1 = (q1 gt half) * (qb1 lt half)
  let down1 = (qb1 gt half) * (q1 lt half)
  if up1 + down1 < 1
    echo "undecided = 1"
  end
  meas tran q2 find v(q2) at=4n
  meas tran qb2 find v(qb2) at=4n
  let up2 = (q2 gt half) * (qb2 lt half)
  let down2 = (qb2 gt half) * (q2 lt half)
  if up2 + down2 < 1
    echo "undecided = 2"
  end
  meas tran q3 find v(q3) at=27.5n
  meas tran qb3 find v(qb3) at=27.5n
  let up3 = (q3 gt half) * (qb3 lt half)
  let down3 = (qb3 gt half) * (q3 lt half)
  if up3 + down3 < 1
    echo "undecided = 3"
  end
  meas tran q4 find v(q4) at=27.5n
  meas tran qb4 find v(qb4) at=27.5n
  let up4 = (q4 gt half) * (qb4 lt half)
  let down4 = (qb4 gt half) * (q4 lt half)
  if up4 + down4 < 1
    echo "undecided = 4"
  end
  meas tran q5 find v(q5) at=4n
  meas tran qb5 find v(qb5) at=4n
  let up5 = (q5 gt half) * (qb5 lt half)
  let down5 = (qb5 gt half) * (q5 lt half)
  if up5 + down5 < 1
    echo "undecided = 5"
  end
  meas tran q6 find v(q6) at=4n
  meas tran qb6 find v(qb6) at=4n
  let up6 = (q6 gt half) * (qb6 lt half)
  let down6 = (qb6 gt half) * (q6 lt half)
  if up6 + down6 < 1
    echo "undecided = 6"
  end
  meas tran q7 find v(q7) at=27.5n
  meas tran qb7 find v(qb7) at=27.5n
  let up7 = (q7 gt half) * (qb7 lt half)
  let down7 = (qb7 gt half) * (q7 lt half)
  if up7 + down7 < 1
    echo "undecided = 7"
  end
  meas tran q8 find v(q8) at=27.5n
  meas tran qb8 find v(qb8) at=27.5n
  let up8 = (q8 gt half) * (qb8 lt half)
  let down8 = (qb8 gt half) * (q8 lt half)
  if up8 + down8 < 1
    echo "undecided = 8"
  end
  meas tran q9 find v(q9) at=4n
  meas tran qb9 find v(qb9) at=4n
  let up9 = (q9 gt half) * (qb9 lt half)
  let down9 = (qb9 gt half) * (q9 lt half)
  if up9 + down9 < 1
    echo "undecided = 9"
  end
  meas tran q10 find v(q10) at=4n
  meas tran qb10 find v(qb10) at=4n
  let up10 = (q10 gt half) * (qb10 lt half)
  let down10 = (qb10 gt half) * (q10 lt half)
  if up10 + down10 < 1
    echo "undecided = 10"
  end
  meas tran q11 find v(q11) at=27.5n
  meas tran qb11 find v(qb11) at=27.5n
  let up11 = (q11 gt half) * (qb11 lt half)
  let down11 = (qb11 gt half) * (q11 lt half)
  if up11 + down11 < 1
    echo "undecided = 11"
  end
  meas tran q12 find v(q12) at=27.5n
  meas tran qb12 find v(qb12) at=27.5n
  let up12 = (q12 gt half) * (qb12 lt half)
  let down12 = (qb12 gt half) * (q12 lt half)
  if up12 + down12 < 1
    echo "undecided = 12"
  end
  meas tran q13 find v(q13) at=4n
  meas tran qb13 find v(qb13) at=4n
  let up13 = (q13 gt half) * (qb13 lt half)
  let down13 = (qb13 gt half) * (q13 lt half)
  if up13 + down13 < 1
    echo "undecided = 13"
  end
  meas tran q14 find v(q14) at=4n
  meas tran qb14 find v(qb14) at=4n
  let up14 = (q14 gt half) * (qb14 lt half)
  let down14 = (qb14 gt half) * (q14 lt half)
  if up14 + down14 < 1
    echo "undecided = 14"
  end
  meas tran q15 find v(q15) at=27.5n
  meas tran qb15 find v(qb15) at=27.5n
  let up15 = (q15 gt half) * (qb15 lt half)
  let down15 = (qb15 gt half) * (q15 lt half)
  if up15 + down15 < 1
    echo "undecided = 15"
  end
  set pass = $curplot
  setplot const
  let d1 = d1 - step*{$pass}.up1 + step*{$pass}.down1
  let d2 = d2 - step*{$pass}.up2 + step*{$pass}.down2
  let d3 = d3 - step*{$pass}.up3 + step*{$pass}.down3
  let d4 = d4 - step*{$pass}.up4 + step*{$pass}.down4
  let d5 = d5 - step*{$pass}.up5 + step*{$pass}.down5
  let d6 = d6 - step*{$pass}.up6 + step*{$pass}.down6
  let d7 = d7 - step*{$pass}.up7 + step*{$pass}.down7
  let d8 = d8 - step*{$pass}.up8 + step*{$pass}.down8
  let d9 = d9 - step*{$pass}.up9 + step*{$pass}.down9
  let d10 = d10 - step*{$pass}.up10 + step*{$pass}.down10
  let d11 = d11 - step*{$pass}.up11 + step*{$pass}.down11
  let d12 = d12 - step*{$pass}.up12 + step*{$pass}.down12
  let d13 = d13 - step*{$pass}.up13 + step*{$pass}.down13
  let d14 = d14 - step*{$pass}.up14 + step*{$pass}.down14
  let d15 = d15 - step*{$pass}.up15 + step*{$pass}.down15
  let step = step/2
  destroy $pass
end

echo "threshold_1 = $&d1"
echo "threshold_2 = $&d2"
echo "threshold_3 = $&d3"
echo "threshold_4 = $&d4"
echo "threshold_5 = $&d5"
echo "threshold_6 = $&d6"
echo "threshold_7 = $&d7"
echo "threshold_8 = $&d8"
echo "threshold_9 = $&d9"
echo "threshold_10 = $&d10"
echo "threshold_11 = $&d11"
echo "threshold_12 = $&d12"
echo "threshold_13 = $&d13"
echo "threshold_14 = $&d14"
echo "threshold_15 = $&d15"
.endc
