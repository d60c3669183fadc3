# Kremono datasheet

Kremono is an 8-bit, 20 MS/s pipelined ADC IP for the receive channel of a wearable ultrasound patch, on IHP
SG13G2 lv MOS at 1.2 V. It takes a differential input of 0.8 Vpp and returns a corrected 8-bit code five clock
periods after each sample. Seven flip-around 1.5-bit stages follow each other with no front sample-and-hold.
Stage 1 samples through a bootstrapped switch, and stage 7 is a full MDAC whose residue meets one extra
comparator, so redundant-sign correction can't reverse a code while every comparator error stays under Vr/4. Each
stage's sampling capacitor is drawn slightly smaller than its feedback capacitor, so no stage's gain reaches 2 and
no DAC step reaches Vr.

The IP is the analog macro `kremono` (SPICE levels over xschem leaves, with the last stage and the bias generator
drawn) and the correction logic `kremono_correct` (SystemVerilog). `model/kremono_model.sv` is its real-number
model (`doc/model.rst`).

## Ports

| Port | Direction | Meaning |
| --- | --- | --- |
| VINP, VINN | analog in | differential input, 0.8 Vpp full scale around VCM = 0.6 V |
| VRP, VRN | analog in | references, 0.8 V and 0.4 V (Vr = 0.4 V), decoupled on chip |
| IBIAS | analog in | 20 µA bias current, sunk by the macro |
| CLK | in | 20 MHz sampling clock, 0 to VDD; a sample is taken as CLK falls |
| VDD, VSS | supply | 1.08 to 1.32 V, decoupled on chip |
| B1H, B1L .. B7H, B7L, B8 | out (macro) | raw decisions; odd stages hold theirs while CLK is low, even stages and B8 while CLK is high |
| clk, rst_n, bits[14:0] | in (logic) | CLK, an active-low asynchronous reset, and {B1H, B1L, ..., B7H, B7L, B8} |
| code[7:0], valid | out (logic) | the corrected code of the sample taken five periods earlier; valid rises six periods after reset |

CODE = Σ D(i)·2^(7−i) + B8 over stages 1 to 7, with D(i) = B(i)H + B(i)L.

## Operating conditions

| Quantity | Value |
| --- | --- |
| Supply | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | 0 to 85 °C |
| Sampling rate | 20 MS/s (50 ns period) |
| Input source | 100 Ω on each side, 1 ns edges |
| Reference source | 20 Ω on each of VRP and VRN |
| Bias | 20 µA through 10 kΩ |
| Simulated corners | tt (1.2 V, 27 °C); ss_cold (1.08 V, 0 °C, wcs passives); ss_hot (1.08 V, 85 °C, wcs); ff_cold (1.32 V, 0 °C, bcs) |

## Performance

Every row below is held by `signoff run` in CI. The figures are the worst of the clean-clone `.ci/run` of commit
634d4b1 over the corners and seeds that the row names, and the margin is the distance to the limit. "Extracted"
means every drawn leaf in the bench (`mdac_sc`, `ota`, `cmfb`, `booster_n`, `booster_p`, `comparator`, `bias`) was
simulated from its extracted layout, capacitance only, and every other leaf from its schematic. "Model" means the
real-number model with its parameters from extracted-leaf simulations of the same corner and seed. The two function
rows fit 64 samples, each at the centre of a code, so an exact converter gives 0 LSB; on samples spread evenly over
the range, quantisation alone gives about 0.5 LSB.

| Row | Limit | Figure | Margin | Worst at | From |
| --- | --- | --- | --- | --- | --- |
| Function, ramp fit error at tt | ≤ 1 LSB | 0.0039 LSB | 1.00 LSB | tt | extracted |
| Function, ramp fit error, every corner | ≤ 1 LSB | 0.0145 LSB | 0.99 LSB | ff_cold | extracted |
| Ramp slope error | ≤ 2 % | 0.0030 % | 2.0 % | ff_cold | extracted |
| Power, supply and Vr, 20 MS/s | ≤ 10 mW at tt | 4.06 mW | 5.94 mW | tt | extracted |
| Back-end reversals, 20 seeds | 0 | 0 | | ss_cold and ss_hot | extracted |
| Back-end missing codes, 20 seeds | 0 | 0 | | ss_cold and ss_hot | extracted |
| Back-end transition error, 20 seeds | ≤ 50 mV | 7.36 mV | 42.6 mV | ss_cold, seed 17 | extracted |
| Comparator offset sigma, 30 seeds | ≤ 12 mV | 4.31 mV | 7.69 mV | ss_hot | extracted |
| Comparator offset sigma, drawn comparator alone | ≤ 12 mV at tt | 4.01 mV | 7.99 mV | tt | extracted |
| Stage 7 settling error at 20 ns | ≤ 0.2 % | 0.0223 % | 0.178 % | ss_hot | extracted |
| Stage 7 phase margin | ≥ 60° at ss_cold, ss_hot | 82.4° | 22.4° | ss_cold | extracted |
| Least phase margin of every loop | ≥ 60° | 65.6° | 5.6° | ff_cold, a booster loop | extracted |
| Stage gain, stages 1 to 6 | ≤ 2 | 1.9963 | 0.0037 | ss_cold | extracted |
| Stage gain, 20 seeds | ≤ 2 | 1.99757 | 0.00243 | ss_cold, seed 16 | extracted |
| DAC step, stages 1 to 6 | ≤ 0.999 Vr | 0.99699 | 0.00201 | ss_cold | extracted |
| DAC step, 20 seeds | ≤ 0.999 Vr | 0.99819 | 0.00081 | ss_cold, seed 16 | extracted |
| Start-up of the bias lines and stage 7's loops (stage 7 alone on VCMI), to within 1 % | ≤ 2 µs | 0.799 µs | 1.20 µs | ss_hot | extracted |
| Stage 1 settling error at 20 ns | ≤ 0.05 % | 0.0415 % | 0.0085 % | ss_hot | extracted |
| Amplifier gain at a full-scale residue | ≥ 63 dB | 68.3 dB | 5.3 dB | ss_hot | extracted |
| Non-overlap of PH1 and PH2 | 0.5 to 1.5 ns | 0.635 to 1.442 ns | 0.135, 0.058 ns | ff_cold, ss_hot | extracted loads |
| Comparator clock after its early phase | 0.1 to 0.2 ns | 0.117 to 0.190 ns | 0.017, 0.010 ns | ff_cold, ss_hot | extracted loads |
| Comparator clock ahead of the holding phase's end | ≥ 0.2 ns | 0.278 ns | 0.078 ns | ff_cold | extracted loads |
| Bootstrap device stress | ≤ 1.5 V | 1.453 V | 0.047 V | ff_cold | schematic |
| Model DNL, 200 seeds | ≤ 0.5 LSB at ss_cold, ss_hot | 0.188 LSB | 0.312 LSB | ss_hot, seed 17 | model |
| Model missing codes, 200 seeds | 0 | 0 | | ss_cold and ss_hot | model |
| Model INL (end-point fit), 200 seeds | ≤ 1 LSB | 0.289 LSB | 0.711 LSB | ss_cold, seed 180 | model |
| Model reversals, 200 seeds (stretch) | 0 | 0 | | ss_cold and ss_hot | model |
| Model SNDR at 9 MHz | ≥ 46 dB, every corner | 49.02 dB | 3.02 dB | ss_hot | model |
| Model SFDR at 9 MHz (stretch) | ≥ 60 dB | 64.8 dB | 4.8 dB | ss_hot | model |
| Model against transistors, 64-sample ramp | ≤ 1 LSB on every sample at tt | 0 LSB | 1 LSB | tt | model and extracted |
| Logic bench, failed checks | 0 | 0 of 8350 samples | | Icarus | logic |
| Logic outputs unknown after reset | 0 | 0 of 115 edges | | Icarus | logic |
| Setup slack, slow Liberty, 5 % derate | ≥ 0 ns | 13.61 ns | 13.61 ns | slow | routed logic |
| Hold slack, slow Liberty, 5 % derate | ≥ 0 ns | 0.278 ns | 0.278 ns | slow | routed logic |
| Setup slack, fast Liberty, 5 % derate | ≥ 0 ns | 14.43 ns | 14.43 ns | fast | routed logic |
| Hold slack, fast Liberty, 5 % derate | ≥ 0 ns | 0.118 ns | 0.118 ns | fast | routed logic |
| Detailed-route violations | 0 | 0 | | | routed logic |

The model's noise is an estimate from `.noise` of stages 1 and 2 and the sampled kT/C, since ngspice has no
periodic noise analysis: 231 to 261 µV rms at the input (ff_cold to ss_hot, `model_fft` in CI), against 902 µV of
quantisation noise. Its comparator thresholds sit 7 to 14 mV inside ±Vr/4, because each group's decisions kick the
reference taps (`doc/design_review.rst`, entry 17), and every one of the 6000 thresholds that `model_lin` found in
CI lay within 30 mV of its ideal level.

## Power by block

From `make power`: the whole converter at tt with a full-scale 9 MHz input, each block on its own supply node,
averaged over eight periods once the bias lines have settled (extracted drawn leaves, the sources of commit
634d4b1).

| Block | Power |
| --- | --- |
| Stage 1 (amplifier, two comparators, DAC logic, bootstrapped switches) | 529 µW |
| Stages 2 to 7, each | 521 µW |
| Clock generator | 248 µW |
| Bias generator | 112 µW |
| References (ladder and DAC charge, from VRP and VRN) | 11 µW |
| Supply decoupling (leakage) | 6 µW |
| Extra comparator | 5 µW |
| Stage 7's dummy load | 5 µW |
| Whole converter | 4.04 mW |

A comparator draws about 5 µW at 20 MS/s (the extra comparator alone), so each stage's power is nearly all its
amplifier's: the folded-cascode core, its CMFB and four gain boosters, 0.43 mA. That is over the plan's 0.35 mA
for the OTA, and listed in `signoff/pending`. The correction logic's power is not simulated here.

## Area

From `tools/area_estimate.py` on the CI run. The drawn leaves are measured from their layouts (signoff's report
of `kremono_mdac`); the correction logic is the core area of its routed ORFS run; the other leaves are estimated
from their devices in the xschem netlists, with the factors given.

| Block | Count | Each | Total | Source |
| --- | ---: | ---: | ---: | --- |
| `decap_vr` | 1 | 86240 µm² | 86240 µm² | estimated, devices × 1.10 |
| `mdac_sc` | 7 | 8243 µm² | 57702 µm² | measured |
| `ota` | 7 | 3556 µm² | 24891 µm² | measured |
| `decap_vdd` | 1 | 23222 µm² | 23222 µm² | estimated, devices × 1.10 |
| `mdac1_sc` | 1 | 10969 µm² | 10969 µm² | estimated, devices × 6.0 (a 4 × 4 plate array with a dummy ring) |
| `kremono_correct` | 1 | 10680 µm² | 10680 µm² | core area of the routed flow |
| `booster_p` | 14 | 427 µm² | 5972 µm² | measured |
| `comparator` | 16 | 348 µm² | 5563 µm² | measured |
| `bias` | 1 | 5478 µm² | 5478 µm² | measured |
| `cmfb` | 7 | 762 µm² | 5332 µm² | measured |
| `refgen` | 1 | 4954 µm² | 4954 µm² | estimated, devices × 1.25 (as `bias`) |
| `booster_n` | 14 | 336 µm² | 4711 µm² | measured |
| `bootstrap` | 2 | 1036 µm² | 2072 µm² | estimated, devices × 2.66 (as the drawn leaves) |
| `clkgen` | 1 | 1582 µm² | 1582 µm² | estimated, standard cells × 1.5 |
| `dac_logic` | 7 | 90 µm² | 629 µm² | estimated, standard cells × 1.5 |
| Blocks | | | 249994 µm² | |
| Routing between blocks, 20 % | | | 49999 µm² | estimated |
| Converter | | | 0.300 mm² | 44 % of the blocks measured |

The reference decoupling (at least 50 pF on each reference node) is a third of the area.

## Curves

![Whole converter on transistors](plot_transistor_ramp.png)

The whole converter on transistors at tt (extracted drawn leaves, `adc_ramp` in CI): the 64 codes of the stepped
ramp against the input, and each code's distance from the best-fit line, at most 0.0039 LSB. Each sample sits at the
centre of a code, so an exact converter gives 0 LSB.

![Model DNL and INL](plot_model_linearity.png)

The model with its noise off (`model_lin` in CI): the least and greatest DNL and INL of every code over 200 seeds
at ss_cold and 200 at ss_hot, at most 0.188 and 0.289 LSB.

![Model spectrum](plot_model_spectrum.png)

The model at ss_hot, the worst corner (`model_fft` in CI): a 9.0015 MHz tone at −0.5 dBFS, 8192 samples, no
window. SNDR 49.0 dB, SFDR 64.8 dB.

The drawn leaves are pictured in `layout_mdac_sc.png`, `layout_ota.png`, `layout_cmfb.png`,
`layout_booster_n.png`, `layout_booster_p.png`, `layout_comparator.png` and `layout_bias.png`. `make pictures
RUNS=<a signoff run's spec folder>` draws the curves again.

## Known limits

`signoff/pending` holds every open item with its figure. The specification's rows are all met. Open are four
budgets of the plan (the comparator's input kickback, 7.0 to 11.6 mV against 5 mV; the early phase's lead at
ss_hot, 0.810 ns against 0.8 ns; the stage-1 threshold error, 9.24 mV on one sample at ff_cold against 7 mV; and
the amplifier's current), and a measurement of the clock windows in a settled period.
The whole converter's VCMI carries seven stages and settles later than the start-up row's bench shows: without the
replica servo of `adc_ramp` it was still 40 mV from its level after sixteen periods at ss_cold (a 1.5 µs run of the
converter deck with extracted leaves, in the README's simulation notes).
The sign-off's DRC, the kit's KLayout deck, does not report an M1.e or Mn.e space between two lines that are both
wide; the README's results say what stood in for it.
Stage 1's network, the bootstrapped switch, the clock generator, the references, the decoupling and the DAC logic
are not drawn yet.
