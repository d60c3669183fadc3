* model_gain: the amplifier's gain and input capacitance, and each network's charge ratio and capacitances, at 1 kHz
.control
set num_threads=1
let omega = 2*pi*1k

* references driven: the Cs charge, and stage 1 in closed loop
ac lin 1 1k 1k
let vd = v(vrp)-v(vrn)
let dac_gain_1 = real((v(o1p)-v(o1n))/vd)
let amp_gain_1 = real(-(v(o1p)-v(o1n))/(v(x1.sump)-v(x1.sumn)))
echo "dac_gain_1 = $&dac_gain_1"
echo "amp_gain_1 = $&amp_gain_1"
let charge_s_1 = (i(vs1p)-i(vs1n))/vd
let charge_s_2 = (i(vs2p)-i(vs2n))/vd
let charge_s_3 = (i(vs3p)-i(vs3n))/vd
let charge_s_4 = (i(vs4p)-i(vs4n))/vd
let charge_s_5 = (i(vs5p)-i(vs5n))/vd
let charge_s_6 = (i(vs6p)-i(vs6n))/vd
let charge_s_7 = (i(vs7p)-i(vs7n))/vd
set references = $curplot

* stage 1's outputs shorted: its summing nodes divide the references by Cs over their whole capacitance
alter cshort 1
ac lin 1 1k 1k
let divided = real((v(x1.sump)-v(x1.sumn))/(v(vrp)-v(vrn)))
echo "summing_share_1 = $&divided"

* outputs driven: the Cf charge
alter vrefp acmag=0
alter vrefn acmag=0
alter vo1p acmag=0.5
alter vo1n acmag=0.5
alter vo1n acphase=180
alter vo2p acmag=0.5
alter vo2n acmag=0.5
alter vo2n acphase=180
alter vo3p acmag=0.5
alter vo3n acmag=0.5
alter vo3n acphase=180
alter vo4p acmag=0.5
alter vo4n acmag=0.5
alter vo4n acphase=180
alter vo5p acmag=0.5
alter vo5n acmag=0.5
alter vo5n acphase=180
alter vo6p acmag=0.5
alter vo6n acmag=0.5
alter vo6n acphase=180
alter vo7p acmag=0.5
alter vo7n acmag=0.5
alter vo7n acphase=180
ac lin 1 1k 1k
let charge_f_1 = i(vs1p)-i(vs1n)
let charge_f_2 = i(vs2p)-i(vs2n)
let charge_f_3 = i(vs3p)-i(vs3n)
let charge_f_4 = i(vs4p)-i(vs4n)
let charge_f_5 = i(vs5p)-i(vs5n)
let charge_f_6 = i(vs6p)-i(vs6n)
let charge_f_7 = i(vs7p)-i(vs7n)
set outputs = $curplot

* summing nodes driven: their whole capacitance
alter vo1p acmag=0
alter vo1n acmag=0
alter vs1p acmag=0.5
alter vs1n acmag=0.5
alter vs1n acphase=180
alter vo2p acmag=0
alter vo2n acmag=0
alter vs2p acmag=0.5
alter vs2n acmag=0.5
alter vs2n acphase=180
alter vo3p acmag=0
alter vo3n acmag=0
alter vs3p acmag=0.5
alter vs3n acmag=0.5
alter vs3n acphase=180
alter vo4p acmag=0
alter vo4n acmag=0
alter vs4p acmag=0.5
alter vs4n acmag=0.5
alter vs4n acphase=180
alter vo5p acmag=0
alter vo5n acmag=0
alter vs5p acmag=0.5
alter vs5n acmag=0.5
alter vs5n acphase=180
alter vo6p acmag=0
alter vo6n acmag=0
alter vs6p acmag=0.5
alter vs6n acmag=0.5
alter vs6n acphase=180
alter vo7p acmag=0
alter vo7n acmag=0
alter vs7p acmag=0.5
alter vs7n acmag=0.5
alter vs7n acphase=180
ac lin 1 1k 1k
let ratio = real({$references}.charge_s_1/{$outputs}.charge_f_1)
let cf = abs({$outputs}.charge_f_1)/omega
let ctotal = abs(i(vs1p)-i(vs1n))/omega
echo "charge_ratio_1 = $&ratio"
echo "cf_1 = $&cf"
echo "ctotal_1 = $&ctotal"
let ratio = real({$references}.charge_s_2/{$outputs}.charge_f_2)
let cf = abs({$outputs}.charge_f_2)/omega
let ctotal = abs(i(vs2p)-i(vs2n))/omega
echo "charge_ratio_2 = $&ratio"
echo "cf_2 = $&cf"
echo "ctotal_2 = $&ctotal"
let ratio = real({$references}.charge_s_3/{$outputs}.charge_f_3)
let cf = abs({$outputs}.charge_f_3)/omega
let ctotal = abs(i(vs3p)-i(vs3n))/omega
echo "charge_ratio_3 = $&ratio"
echo "cf_3 = $&cf"
echo "ctotal_3 = $&ctotal"
let ratio = real({$references}.charge_s_4/{$outputs}.charge_f_4)
let cf = abs({$outputs}.charge_f_4)/omega
let ctotal = abs(i(vs4p)-i(vs4n))/omega
echo "charge_ratio_4 = $&ratio"
echo "cf_4 = $&cf"
echo "ctotal_4 = $&ctotal"
let ratio = real({$references}.charge_s_5/{$outputs}.charge_f_5)
let cf = abs({$outputs}.charge_f_5)/omega
let ctotal = abs(i(vs5p)-i(vs5n))/omega
echo "charge_ratio_5 = $&ratio"
echo "cf_5 = $&cf"
echo "ctotal_5 = $&ctotal"
let ratio = real({$references}.charge_s_6/{$outputs}.charge_f_6)
let cf = abs({$outputs}.charge_f_6)/omega
let ctotal = abs(i(vs6p)-i(vs6n))/omega
echo "charge_ratio_6 = $&ratio"
echo "cf_6 = $&cf"
echo "ctotal_6 = $&ctotal"
let ratio = real({$references}.charge_s_7/{$outputs}.charge_f_7)
let cf = abs({$outputs}.charge_f_7)/omega
let ctotal = abs(i(vs7p)-i(vs7n))/omega
echo "charge_ratio_7 = $&ratio"
echo "cf_7 = $&cf"
echo "ctotal_7 = $&ctotal"
.endc
