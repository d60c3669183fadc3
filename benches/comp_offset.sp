Comparator input-referred offset of one mismatch sample

* supply and a 5 ns clock, decision in the high phase
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Vclk clksrc 0 PULSE(0 {vdd} 1n 0.5n 0.5n 2n 5n)
Rclk clksrc clk 50

* successive approximation of the differential input
* Each decision moves acc by a step that shrinks by 0.6 per cycle, in the
* direction that brings the input toward the comparator's trip point. The
* ratio above 0.5 lets a late or wrong early decision be recovered.
Vwin win 0 PULSE(0 1 2.4n 10p 10p 1n 5n)
Bstep step 0 V=40m*pow(0.6, floor(time/5n))
Bacc 0 acc I=v(win)*v(step)*(v(outn)-v(outp))/v(vsrc)/1.01n
Cacc acc 0 1
Racc acc 0 1e12

* inputs through 100 ohm, references at VCM
Binp srcp 0 V={vcm}+v(acc)/2
Binn srcn 0 V={vcm}-v(acc)/2
Vref srcr 0 {vcm}
Rinp srcp inp 100
Rinn srcn inn 100
Rrefp srcr refp 100
Rrefn srcr refn 100

Xdut inp inn refp refn clk outp outn vdd 0 comparator

* wiring as the stage routes it to one comparator
Xw1 inp 0 cparasitic C=5f
Xw2 inn 0 cparasitic C=5f
Xw3 refp 0 cparasitic C=10f
Xw4 refn 0 cparasitic C=10f
Xw5 clk 0 cparasitic C=5f
Cloadp outp 0 10f
Cloadn outn 0 10f

.option method=gear reltol=1e-4
.save v(vsrc) v(acc) v(outp) v(outn)
.control
set num_threads=1
* The step cap of 20 ps moved offsets by under 0.07 mV against the 5 ps of the print step and takes a third of the time.
tran 5p 72n 0 20p
let last = length(v(acc)) - 1
let offset_mv = 1e3*v(acc)[last]

* a comparator that never fires one way leaves acc at a rail or at zero
let half = v(vsrc)[0]/2
if (vecmax(v(outp)) < half) | (vecmax(v(outn)) < half)
  let offset_mv = 1000
end
echo "offset_mv = $&offset_mv"
.endc
.end
