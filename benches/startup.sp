* startup: supply ramp with the clock running, settling of the bias and of stage 7's common-mode loop
.include ../spice/amplifier.spice
.include ../spice/mdac.spice
.include ../spice/stage.spice
.param vdd=1.2 vr=0.4 vcm=0.6

* VDD ramps from 0 in 0.5 us; the references and bias current follow it
vsup sup 0 pwl(0 0 0.1u 0 0.6u {vdd})
rsup sup vdd 1
vrefp refp 0 pwl(0 0 0.1u 0 0.6u {vcm+vr/2})
rrefp refp vrp 20
vrefn refn 0 pwl(0 0 0.1u 0 0.6u {vcm-vr/2})
rrefn refn vrn 20
ibias 0 ibsrc pwl(0 0 0.1u 0 0.6u 20u)
rbias ibsrc ibias 10k
vclock clksrc 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
rclock clksrc clk 50

xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat1 lat2 vdd 0 clkgen
xbias ibias vbn vbp vbcn vbcp vcmi vdd 0 bias
xref vrp vrn vcm vtp vtn 0 refgen
xdecap vdd 0 decap_vdd
xdecapr vrp vrn 0 decap_vr

* The bias lines also carry the gates of the other six amplifiers, here as MOS capacitors of the same sizes.
* Their channels are fully inverted, so they load the lines somewhat more than the saturated devices do.
xlp1 vdd vbp vdd vdd sg13_lv_pmos w=216u l=0.8u ng=54 m=6
xlp2 vdd vbp vdd vdd sg13_lv_pmos w=76u l=0.8u ng=19 m=12
xlp3 vdd vbp vdd vdd sg13_lv_pmos w=48u l=0.8u ng=8 m=12
xln1 0 vbn 0 0 sg13_lv_nmos w=96u l=2u ng=12 m=12
xln2 0 vbn 0 0 sg13_lv_nmos w=16u l=2u ng=2 m=24
xlc1 vdd vbcn vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=12
xlc2 0 vbcp 0 0 sg13_lv_nmos w=4u l=3u ng=2 m=12

* stage 7 with its input at mid-scale and its next-stage load
rinp vcm inp 100
rinn vcm inn 100
xs7 inp inn o7p o7n b7h b7l vrp vrn vcmi vcm vtp vtn ph1 ph1b ph1e ph1eb ph2 ph2b lat1 vbn vbp vbcn vbcp vdd 0 stage
xdummy o7p o7n vcm vcm dsp dsn vrp vrn vcmi 0 vdd 0 vdd ph1 ph1b ph2 ph2b ph2e ph2eb ph1 ph1b vdd 0 mdac_sc
xcomp8 o7p o7n vcm vcm lat2 b8 b8n vdd 0 comparator
xcw1 o7p 0 cparasitic C=10f
xcw2 o7n 0 cparasitic C=10f
xcw3 b8 0 cparasitic C=5f
xcw4 b8n 0 cparasitic C=5f

* A looser tolerance than the block benches, since 1 % settling needs no more. It keeps gear integration: with
* trapezoidal integration the supply ramp stopped on 'timestep too small' at ss_cold.
.option reltol=1e-3

.control
set num_threads=1
save vdd vbn vbp vbcn vbcp vcmi o7p o7n
tran 1n 2.2u 0 2n

* last period in which any bias or stage 7's output common mode is more than 1 % off its final value,
* each taken at the end of stage 7's amplification
let cm = (v(o7p) + v(o7n)) / 2
let tready = 0
foreach signal vbn vbp vbcn vbcp vcmi cm
  let wave = $signal
  let final = wave[length(wave) - 1]
  let k = 0
  while k < 44
    let tk = k * 50n + 49n
    meas tran sampled find wave at=$&tk
    if abs(sampled / final - 1) > 0.01
      if tk > tready
        let tready = tk
      end
    end
    let k = k + 1
  end
end

let vfinal = v(vdd)[length(v(vdd)) - 1]
let v90 = 0.9 * vfinal
meas tran t90 when v(vdd)=$&v90 cross=1
let t_ready_us = (tready - t90) * 1e6
print t_ready_us
.endc
.end
