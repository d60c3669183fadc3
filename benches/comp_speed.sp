Comparator decision time for 1 mV, kickback and power at 20 MS/s

* supply and clock
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 1
Vclk clksrc 0 PULSE(0 {vdd} 5n 0.5n 0.5n 23.5n 50n)
Rclk clksrc clk 50

* +1 mV in the first decision, -1 mV in the second
Vinp srcp 0 PWL(0 {vcm+0.5m} 35n {vcm+0.5m} 36n {vcm-0.5m})
Vinn srcn 0 PWL(0 {vcm-0.5m} 35n {vcm-0.5m} 36n {vcm+0.5m})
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

* two logic inputs and their wiring on each output
Cloadp outp 0 10f
Cloadn outn 0 10f

.option method=gear reltol=1e-4
.save v(vsrc) i(Vsup) v(clk) v(outp) v(outn) v(inp) v(inn) v(refp) v(refn) v(srcp) v(srcn) v(srcr)
.control
set num_threads=1
tran 5p 60n
let half = v(vsrc)[0]/2
meas tran clk_rise1 when v(clk)=$&half rise=1
meas tran clk_rise2 when v(clk)=$&half rise=2
meas tran outp_rise when v(outp)=$&half rise=1
meas tran outn_rise when v(outn)=$&half rise=1
let t_dec_pos = outp_rise - clk_rise1
let t_dec_neg = outn_rise - clk_rise2
let t_dec_ns = 1e9*max(t_dec_pos, t_dec_neg)

* a wrong decision shows up as a rise in the other cycle
if (t_dec_pos < 0) | (t_dec_neg < 0) | (outp_rise > clk_rise2)
  let t_dec_ns = 1000
end

let kick = abs(v(inp)-v(srcp))
let kick = max(kick, abs(v(inn)-v(srcn)))
let kick = max(kick, abs(v(refp)-v(srcr)))
let kick = max(kick, abs(v(refn)-v(srcr)))
let kick_mv = 1e3*vecmax(kick)
let power = -v(vsrc)*i(Vsup)
meas tran p_avg avg power from=4n to=54n
let p_uw = 1e6*p_avg
echo "t_dec_ns = $&t_dec_ns"
echo "kick_mv = $&kick_mv"
echo "p_uw = $&p_uw"
.endc
.end
