* model_settling: settling error of stage 1 and of a stage 2 to 7 MDAC at the next stage's sampling instant
* Included after the corner's header and the cells. Each MDAC samples +Vr differential and amplifies with SELP,
* so its residue steps from reset to +Vr as in the settling benches, into the load of the next stage's input.

* supplies, references and bias
vsup sup 0 {vdd}
rsup sup vdd 1
vrefp refp 0 {vcm+vr/2}
rrefp refp vrp 20
vrefn refn 0 {vcm-vr/2}
rrefn refn vrn 20
ibias 0 ibsrc 20u
rbias ibsrc ibias 10k
xbias ibias vbn vbp vbcn vbcp vcmi vdd 0 bias
xref vrp vrn vcm vtp vtn 0 refgen
xdecapr vrp vrn 0 decap_vr
vlo lo 0 0
vhi hi 0 {vdd}

* full-scale input through 100 ohm
vinp inps 0 {vcm+vr/2}
rinp inps inp 100
vinn inns 0 {vcm-vr/2}
rinn inns inn 100

* Sampling up to 5 ns, its early phase ending at 4.5 ns, amplification from 6 ns to the end. The next stage
* samples until 23.2 ns into amplification, as clkgen times PH2E in the converter. The operating point is the
* sampling phase at rest, so the run starts only 1 ns before the servo lets go.
vphs phss 0 pwl(0 {vdd} 4.7n {vdd} 5n 0)
vphsb phsbs 0 pwl(0 0 4.7n 0 5n {vdd})
vphse phses 0 pwl(0 {vdd} 4.2n {vdd} 4.5n 0)
vphseb phsebs 0 pwl(0 0 4.2n 0 4.5n {vdd})
vpha phas 0 pwl(0 0 6n 0 6.3n {vdd})
vphab phabs 0 pwl(0 {vdd} 6n {vdd} 6.3n 0)
vselp selps 0 pwl(0 0 6.2n 0 6.5n {vdd})
vselpb selpbs 0 pwl(0 {vdd} 6.2n {vdd} 6.5n 0)
rphs phss phs 50
rphsb phsbs phsb 50
rphse phses phse 50
rphseb phsebs phseb 50
rpha phas pha 50
rphab phabs phab 50
rselp selps selp 50
rselpb selpbs selpb 50

* stage 1 and its load: the next stage's input, which tracks throughout, and two comparators in reset
xsp inp s1sp s1fp phs phsb vdd 0 bootstrap
xsn inn s1sn s1fn phs phsb vdd 0 bootstrap
x1 s1sp s1sn s1fp s1fn o1p o1n vrp vrn vcmi vcm selp selpb lo hi lo hi phs phsb phse phseb pha phab vbn vbp vbcn vbcp vdd 0 mdac1
xd1 o1p o1n vcm vcm d1p d1n vrp vrn vcmi lo hi lo hi lo hi hi lo hi lo lo hi vdd 0 mdac_sc
xk1h o1p o1n vtp vtn lo k1hp k1hn vdd 0 comparator
xk1l o1p o1n vtn vtp lo k1lp k1ln vdd 0 comparator
xw1p o1p 0 cparasitic C=10f
xw1n o1n 0 cparasitic C=10f

* a stage 2 to 7 MDAC and the same load
x7 inp inn o7p o7n vrp vrn vcmi vcm selp selpb lo hi lo hi phs phsb phse phseb pha phab vbn vbp vbcn vbcp vdd 0 mdac
xd7 o7p o7n vcm vcm d7p d7n vrp vrn vcmi lo hi lo hi lo hi hi lo hi lo lo hi vdd 0 mdac_sc
xk7h o7p o7n vtp vtn lo k7hp k7hn vdd 0 comparator
xk7l o7p o7n vtn vtp lo k7lp k7ln vdd 0 comparator
xw7p o7p 0 cparasitic C=10f
xw7n o7n 0 cparasitic C=10f

* CMFB starts settled: a 1 mS servo on each CMFB gate lets go 5 ns before amplification
bcm1 0 x1.xamp.cmc i=(time<1n ? 1m : 0)*(v(vbn)+(v(o1p)+v(o1n))/2-v(vcm)-v(x1.xamp.cmc))
bcm7 0 x7.xamp.cmc i=(time<1n ? 1m : 0)*(v(vbn)+(v(o7p)+v(o7n))/2-v(vcm)-v(x7.xamp.cmc))

* A tolerance of 1e-3 moved both errors by under 1e-6 against 1e-4 and saves a third of the run. The operating
* point goes straight to gmin stepping: the direct Newton iteration failed in all 17 runs at ss_cold, ss_hot and
* tt, and spends 100 iterations on each failure.
.option method=gear reltol=1e-3 noopiter
.control
set num_threads=1
save o1p o1n o7p o7n
tran 0.1n 44n 0 0.25n
let out1 = v(o1p)-v(o1n)
let out7 = v(o7p)-v(o7n)
meas tran v1_sample find out1 at=29.35n
meas tran v1_final find out1 at=44n
meas tran v7_sample find out7 at=29.35n
meas tran v7_final find out7 at=44n
let settle_1 = 1 - v1_sample/v1_final
let settle_7 = 1 - v7_sample/v7_final
echo "settle_1 = $&settle_1"
echo "settle_7 = $&settle_7"
echo "final_1 = $&v1_final"
echo "final_7 = $&v7_final"
.endc
