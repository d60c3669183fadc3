* bootstrap: boost voltage, on-resistance, device stress and sampled-sine SFDR of the stage-1 switch
VSUP VDDS 0 {vdd}
RSUP VDDS VDD 1
VPH PHS 0 pulse(0 {vdd} 1n 0.5n 0.5n 23.5n 50n)
RPH PHS PH 50
VPHB PHBS 0 pulse({vdd} 0 1n 0.5n 0.5n 23.5n 50n)
RPHB PHBS PHB 50

* input steps in hold: start-up, 0.4 to 0.8 V, then beyond full scale up to the supply, as an input saturated
* by a transmit pulse can be
VIN INS 0 pwl(0 0.6 70n 0.6 71n 0.4 120n 0.4 121n 0.5 170n 0.5 171n 0.6 220n 0.6 221n 0.7 270n 0.7 271n 0.8 320n 0.8 321n 0.38 370n 0.38 371n 0.82 420n 0.82 421n 1.0 470n 1.0 471n 1.1 520n 1.1 521n {vdd})
RIN INS VIN 100

XB VIN VCS VCF PH PHB VDD 0 bootstrap

* stage-1 Cs and Cf, top plates held at the OTA input common mode
VTOP TOP 0 {vcm}
XCS TOP VCS cap_cmim w=20u l=20u m=1
XCF TOP VCF cap_cmim w=20u l=20u m=1

* differential pair for SFDR: full-scale sine at 29/64 of the 20 MS/s rate
VSP SPS 0 sin({vcm} 0.2 9.0625meg)
VSN SNS 0 sin({vcm} -0.2 9.0625meg)
RSP SPS SP 100
RSN SNS SN 100
XBP SP SCSP SCFP PH PHB VDD 0 bootstrap
XBN SN SCSN SCFN PH PHB VDD 0 bootstrap
XCSP TOP SCSP cap_cmim w=20u l=20u m=1
XCFP TOP SCFP cap_cmim w=20u l=20u m=1
XCSN TOP SCSN cap_cmim w=20u l=20u m=1
XCFN TOP SCFN cap_cmim w=20u l=20u m=1

* 100 uA test current late in each track phase
ICS VCS 0 pulse(0 100u 10n 0.2n 0.2n 12n 50n)
ICF VCF 0 pulse(0 100u 10n 0.2n 0.2n 12n 50n)

.option method=gear reltol=1e-4
.save v(SCSP) v(SCSN) v(VIN) v(VCS) v(VCF) v(PH) v(PHB) v(VDD) v(xb.bt) v(xb.bb) v(xb.g) v(xb.gp) v(xb.gd)

.control
set num_threads=1
* A 0.2 ns step cap stopped the run at tt on a collapsed time step, with the input at the supply.
tran 10p 3230n 0 0.1n

* boost voltage at the end of each hold and on-resistance late in each track, 0.4 to 0.8 V
let vboost_min = 10
let ron_max = 0
let k = 1
while k < 6
  let thold = k*50n + 50n + 0.9n
  let tpre = k*50n + 50n + 9.5n
  let tload = k*50n + 50n + 21.5n
  meas tran vbt find v(xb.bt) at=$&thold
  meas tran vbb find v(xb.bb) at=$&thold
  let vb = vbt - vbb
  let vboost_min = (vboost_min + vb - abs(vboost_min - vb))/2
  meas tran vi0 find v(VIN) at=$&tpre
  meas tran vs0 find v(VCS) at=$&tpre
  meas tran vf0 find v(VCF) at=$&tpre
  meas tran vi1 find v(VIN) at=$&tload
  meas tran vs1 find v(VCS) at=$&tload
  meas tran vf1 find v(VCF) at=$&tload
  let rs = ((vi1 - vs1) - (vi0 - vs0))/100u
  let rf = ((vi1 - vf1) - (vi0 - vf0))/100u
  let ron_max = (ron_max + rs + abs(ron_max - rs))/2
  let ron_max = (ron_max + rf + abs(ron_max - rf))/2
  let k = k + 1
end

* terminal-pair stress of every device after the first period
let vs_max = 0
let st = vecmax(abs(v(xb.g) - v(VIN)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.g) - v(VCS)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(VCS) - v(VIN)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.g) - v(VIN)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.g) - v(VCF)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(VCF) - v(VIN)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.g) - v(xb.bt)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.g) - v(VDD)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(VDD) - v(xb.bt)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(PHB) - 0) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(PHB) - v(xb.bb)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.bb) - 0) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.gp) - v(xb.bt)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.gp) - v(xb.g)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.g) - v(xb.bt)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.g) - v(VIN)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.g) - v(xb.bb)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.bb) - v(VIN)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(PH) - v(xb.bb)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(PH) - v(xb.gp)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.gp) - v(xb.bb)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.g) - v(xb.bb)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.g) - v(xb.gp)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.gp) - v(xb.bb)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(PH) - v(VDD)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(PH) - v(xb.gp)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.gp) - v(VDD)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(VDD) - v(xb.gd)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(VDD) - v(xb.g)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.g) - v(xb.gd)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(PHB) - 0) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(PHB) - v(xb.gd)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(xb.gd) - 0) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2
let st = vecmax(abs(v(PHB) - v(VDD)) * (time gt 50n))
let vs_max = (vs_max + st + abs(vs_max - st))/2

* SFDR of 64 samples taken when the early phase would open the top plates
let samples = vector(64)
let single = vector(64)
let n = 0
while n < 64
  let tsample = (n + 1)*50n + 24.8n
  meas tran vsp find v(SCSP) at=$&tsample
  meas tran vsn find v(SCSN) at=$&tsample
  let samples[n] = vsp - vsn
  let single[n] = vsp
  let n = n + 1
end
let index = vector(64)
let sfdr_single = 0
foreach record single samples
  let x = $record - mean($record)
  let psignal = 0
  let pspur = 0
  let bin = 1
  while bin < 33
    let re = mean(x*cos(2*pi*bin*index/64))
    let im = mean(x*sin(2*pi*bin*index/64))
    let p = re*re + im*im
    if bin = 29
      let psignal = p
    else
      let pspur = (pspur + p + abs(pspur - p))/2
    end
    let bin = bin + 1
  end
  let sfdr = 10*log10(psignal/pspur)
  if sfdr_single = 0
    let sfdr_single = sfdr
  end
end

echo "vboost_min_v = $&vboost_min"
echo "ron_max_ohm = $&ron_max"
echo "vstress_max_v = $&vs_max"
echo "sfdr_db = $&sfdr"
echo "sfdr_single_db = $&sfdr_single"
.endc
.end
