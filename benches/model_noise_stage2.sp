* model_noise_stage2: stage 2 in closed loop in its amplification phase, for the noise of its amplifier
* Included after model_stages.sp, whose supplies, references, bias and DC loop it uses. The network holds PHA with
* SELP high like the others, so its inputs are open.
x2 vcm vcm o2ap o2an vrp vrn vcmi vcm hi lo lo hi lo hi lo hi lo hi hi lo vbn vbp vbcn vbcp vdd 0 mdac
xl2 o2ap o2an x2.sump x2.sumn x2.xamp.cmc vcm vcmi vbn dcloop
