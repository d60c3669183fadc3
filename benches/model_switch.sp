* model_switch: harmonics of the stage-1 bootstrapped switches on a sampled full-scale sine
* Included after the corner's header and the cells. Both switches sample a differential sine at 7/16 of the
* 20 MS/s rate (8.75 MHz) onto stage 1's Cs and Cf, whose top plates sit on VCM, and sixteen samples after one
* period of warm-up give the fundamental, the second harmonic (bin 2) and the third (bin 5).

vsup sup 0 {vdd}
rsup sup vdd 1
vph phs 0 pulse(0 {vdd} 1n 0.5n 0.5n 23.5n 50n)
rph phs ph 50
vphb phbs 0 pulse({vdd} 0 1n 0.5n 0.5n 23.5n 50n)
rphb phbs phb 50
vtop top 0 {vcm}

* full-scale differential sine through 100 ohm
vsp sps 0 sin({vcm} {vr/2} 8.75meg)
vsn sns 0 sin({vcm} {-vr/2} 8.75meg)
rsp sps sp 100
rsn sns sn 100
xbp sp scsp scfp ph phb vdd 0 bootstrap
xbn sn scsn scfn ph phb vdd 0 bootstrap
xcsp top scsp cap_cmim w=20u l=20u m=1
xcfp top scfp cap_cmim w=20u l=20u m=1
xcsn top scsn cap_cmim w=20u l=20u m=1
xcfn top scfn cap_cmim w=20u l=20u m=1

.option method=gear reltol=1e-4
.control
set num_threads=1
save scsp scsn
tran 10p 850n 0 0.1n

* samples where the early phase would open the top plates
let samples = vector(16)
let n = 0
while n < 16
  let tsample = (n + 1)*50n + 24.8n
  meas tran vsp find v(scsp) at=$&tsample
  meas tran vsn find v(scsn) at=$&tsample
  let samples[n] = vsp - vsn
  let n = n + 1
end
let index = vector(16)
let x = samples - mean(samples)
let re1 = mean(x*cos(2*pi*7*index/16))
let im1 = mean(x*sin(2*pi*7*index/16))
let re2 = mean(x*cos(2*pi*2*index/16))
let im2 = mean(x*sin(2*pi*2*index/16))
let re3 = mean(x*cos(2*pi*5*index/16))
let im3 = mean(x*sin(2*pi*5*index/16))
let fundamental = 2*sqrt(re1*re1 + im1*im1)
let second = 2*sqrt(re2*re2 + im2*im2)
let third = 2*sqrt(re3*re3 + im3*im3)
echo "switch_fundamental = $&fundamental"
echo "switch_second = $&second"
echo "switch_third = $&third"
.endc
