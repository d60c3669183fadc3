* model_gain: the amplifier's gain and input capacitance, and each network's charge ratio and capacitances, at 1 kHz
* One operating point serves four AC points 1 mHz apart. The run stops after each point, the circuit is altered and
* the run resumes, which saves three operating points. Currents are divided by each point's omega, so they read
* as charges per volt. ngspice may report the first stop as "Too many iterations without convergence", left over
* from a failed step of the operating point's gmin stepping; the points agree with separate AC runs to every
* printed digit.
.control
set num_threads=1

* point 0, references driven: the Cs charge, and stage 1 in closed loop
* point 1, stage 1's outputs shorted: its summing nodes divide the references by Cs over their whole capacitance
* point 2, outputs driven as well: the Cf charge
* point 3, summing nodes driven instead: their whole capacitance
stop after 1
ac lin 4 1k 1.000003k
alter cshort 1
stop after 2
resume
alter eodp gain=1
alter eodn gain=-1
stop after 3
resume
alter eodp gain=0
alter eodn gain=0
alter esdp gain=1
alter esdn gain=-1
resume
let points = length(frequency)
if points <> 4
  echo "Error: the AC run stopped after $&points of 4 points"
end

let omega = 2*pi*real(frequency)
let vd = v(vrp)-v(vrn)
let dac_gain_1 = real((v(o1p)[0]-v(o1n)[0])/vd[0])
let amp_gain_1 = real(-(v(o1p)[0]-v(o1n)[0])/(v(x1.sump)[0]-v(x1.sumn)[0]))
let divided = real((v(x1.sump)[1]-v(x1.sumn)[1])/vd[1])
echo "dac_gain_1 = $&dac_gain_1"
echo "amp_gain_1 = $&amp_gain_1"
echo "summing_share_1 = $&divided"

* The references stay driven at points 2 and 3, so their share, Cs's charge times the references, is taken off.
let q = (i(vs1p)-i(vs1n))/omega
let charge_s = q[0]/vd[0]
let charge_f = q[2]-charge_s*vd[2]
let ratio = real(charge_s/charge_f)
let cf = abs(charge_f)
let ctotal = abs(q[3]-charge_s*vd[3])
echo "charge_ratio_1 = $&ratio"
echo "cf_1 = $&cf"
echo "ctotal_1 = $&ctotal"
let q = (i(vs2p)-i(vs2n))/omega
let charge_s = q[0]/vd[0]
let charge_f = q[2]-charge_s*vd[2]
let ratio = real(charge_s/charge_f)
let cf = abs(charge_f)
let ctotal = abs(q[3]-charge_s*vd[3])
echo "charge_ratio_2 = $&ratio"
echo "cf_2 = $&cf"
echo "ctotal_2 = $&ctotal"
let q = (i(vs3p)-i(vs3n))/omega
let charge_s = q[0]/vd[0]
let charge_f = q[2]-charge_s*vd[2]
let ratio = real(charge_s/charge_f)
let cf = abs(charge_f)
let ctotal = abs(q[3]-charge_s*vd[3])
echo "charge_ratio_3 = $&ratio"
echo "cf_3 = $&cf"
echo "ctotal_3 = $&ctotal"
let q = (i(vs4p)-i(vs4n))/omega
let charge_s = q[0]/vd[0]
let charge_f = q[2]-charge_s*vd[2]
let ratio = real(charge_s/charge_f)
let cf = abs(charge_f)
let ctotal = abs(q[3]-charge_s*vd[3])
echo "charge_ratio_4 = $&ratio"
echo "cf_4 = $&cf"
echo "ctotal_4 = $&ctotal"
let q = (i(vs5p)-i(vs5n))/omega
let charge_s = q[0]/vd[0]
let charge_f = q[2]-charge_s*vd[2]
let ratio = real(charge_s/charge_f)
let cf = abs(charge_f)
let ctotal = abs(q[3]-charge_s*vd[3])
echo "charge_ratio_5 = $&ratio"
echo "cf_5 = $&cf"
echo "ctotal_5 = $&ctotal"
let q = (i(vs6p)-i(vs6n))/omega
let charge_s = q[0]/vd[0]
let charge_f = q[2]-charge_s*vd[2]
let ratio = real(charge_s/charge_f)
let cf = abs(charge_f)
let ctotal = abs(q[3]-charge_s*vd[3])
echo "charge_ratio_6 = $&ratio"
echo "cf_6 = $&cf"
echo "ctotal_6 = $&ctotal"
let q = (i(vs7p)-i(vs7n))/omega
let charge_s = q[0]/vd[0]
let charge_f = q[2]-charge_s*vd[2]
let ratio = real(charge_s/charge_f)
let cf = abs(charge_f)
let ctotal = abs(q[3]-charge_s*vd[3])
echo "charge_ratio_7 = $&ratio"
echo "cf_7 = $&cf"
echo "ctotal_7 = $&ctotal"
.endc
