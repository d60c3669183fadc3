* model_noise: output noise of stages 1 and 2 in amplification
.control
set num_threads=1
* Output noise of stages 1 and 2 in amplification, an estimate: ngspice has no periodic noise analysis, so the
* sampled noise of the switched network is not in it.
noise v(o1p,o1n) vrefp dec 10 1k 10g
echo "noise_out_1 = $&onoise_total"
noise v(o2ap,o2an) vrefp dec 10 1k 10g
echo "noise_out_2 = $&onoise_total"
.endc
