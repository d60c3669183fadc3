# Kremono

Kremono is an 8-bit, 20 MS/s pipelined ADC IP for the receive channel of a wearable ultrasound patch, on IHP
SG13G2 lv MOS at 1.2 V. Seven flip-around 1.5-bit stages follow each other with no front sample-and-hold. Stage 1
samples the input through a single-capacitor bootstrapped switch. Stage 7 is a full 1.5-bit MDAC, and one extra
comparator on its residue gives the redundant last bit, so the back end can't reverse a code while every
comparator offset stays under Vr/4. In stages 1 to 7 the sampling capacitor is drawn slightly smaller than the
feedback capacitor, so no stage's gain reaches 2 and no DAC step reaches Vr. Synthesisable logic aligns the stage
decisions in time and adds them with redundant-sign correction.

```
 VINP/VINN ─► bootstrap ─► stage 1 ─► stage 2 ─► ... ─► stage 7 ─► extra comparator
                           │ 2 comp    │ 2 comp            │ 2 comp      │
                           ▼           ▼                   ▼             ▼
                        B1H B1L     B2H B2L             B7H B7L         B8 ─► kremono_correct ─► CODE[7:0]
 CLK ─► clkgen (PH1, PH2, PH1E, PH2E, LAT1, LAT2)   IBIAS ─► bias   VRP/VRN ─► refgen, decap_vr
```

Every leaf is an xschem schematic. The last stage is drawn: its switched-capacitor network `mdac_sc`, the
amplifier's folded-cascode core `ota` with its common-mode feedback `cmfb` and gain boosters `booster_n` and
`booster_p`, and the comparator, and so is the bias generator that feeds it. Every bench simulates those leaves
from their extracted layout, the whole converter included. The amplifier boosts both of its cascodes, so it keeps
its gain with the outputs at a full-scale residue on a 1.08 V supply. A real-number SystemVerilog model of the
macro carries the records that are too long for the transistors, with its parameters taken from the blocks'
simulations at the same corner and mismatch sample (`doc/model.rst`). The correction logic has its own bench and
reset test around the model, and goes through the kit's OpenROAD flow. `doc/datasheet.md` gives every figure, the
power of each block and the area.

## Results

Each row is held by `signoff run` in CI, and `doc/datasheet.md` gives them all with their margins. The figures are
the worst of the clean-clone `.ci/run` of commit 634d4b1 over the corners and seeds that the row names. "Extracted"
means that every drawn leaf in the bench was simulated from its extracted layout (capacitance only) and every other
leaf from its schematic; "schematic" means that the bench holds no drawn leaf; "model" means the real-number model,
whose parameters come from extracted-leaf simulations of that corner and seed. The worst stage gain and DAC step are
stage 1's, whose switched-capacitor network (`mdac1_sc`) is not drawn yet. The ramp fit error of `function_tt` and
`function` is taken on 64 samples, each at the centre of a code, so an exact converter gives 0 LSB; on samples
spread evenly over the range, quantisation alone gives about 0.5 LSB.

| Row | Limit | Worst in CI | At | From |
| --- | --- | --- | --- | --- |
| `function_tt` (ramp fit error) | at most 1 LSB at tt | 0.0039 LSB | tt | extracted |
| `function` (ramp fit error) | at most 1 LSB, every corner | 0.0145 LSB | ff_cold | extracted |
| `function_slope` | within 2 %, every corner | 0.0030 % | ff_cold | extracted |
| `power` (supply and Vr) | at most 10 mW at tt | 4.06 mW | tt | extracted |
| `backend_reversals` | 0 in 20 seeds, ss_cold and ss_hot | 0 | all 40 runs | extracted |
| `backend_codes` (missing codes) | 0 in the same seeds | 0 | all 40 runs | extracted |
| `backend_transitions` | at most 50 mV (Vr/8) | 7.36 mV | ss_cold, seed 17 | extracted |
| `comparator_offset` (sigma, 30 seeds) | at most 12 mV, every corner | 4.31 mV | ss_hot | extracted |
| `mdac7_settling` (error at 20 ns) | at most 0.2 % | 0.0223 % | ss_hot | extracted |
| `mdac7_pm` | at least 60° at ss_cold and ss_hot | 82.4° | ss_cold | extracted |
| `stability` (least margin, every loop) | at least 60° | 65.6° | ff_cold (a booster loop) | extracted |
| `stage_gain` | at most 2 | 1.9963 | ss_cold | extracted |
| `stage_gain_mc` (20 seeds) | at most 2 | 1.99757 | ss_cold, seed 16 | extracted |
| `dac_step` | at most 0.999 Vr | 0.99699 | ss_cold | extracted |
| `dac_step_mc` (20 seeds) | at most 0.999 Vr | 0.99819 | ss_cold, seed 16 | extracted |
| `startup` (bias lines and stage 7's loops, stage 7 alone on VCMI, to within 1 %) | at most 2 µs | 0.799 µs | ss_hot | extracted |
| `mdac1_settling` (stage 1, error at 20 ns) | at most 0.05 % | 0.0415 % | ss_hot | extracted |
| `ota_gain_fs` (gain at a full-scale residue) | at least 63 dB | 68.3 dB | ss_hot | extracted |
| `clock_nonoverlap_min`, `_max` | 0.5 to 1.5 ns | 0.635, 1.442 ns | ff_cold, ss_hot | extracted loads |
| `clock_latch_delay_min`, `_max` | 0.1 to 0.2 ns | 0.117, 0.190 ns | ff_cold, ss_hot | extracted loads |
| `clock_latch_ahead` | at least 0.2 ns | 0.278 ns | ff_cold | extracted loads |
| `switch_stress` (bootstrap) | at most 1.5 V | 1.453 V | ff_cold | schematic |
| `model_dnl` (200 seeds) | at most 0.5 LSB, ss_cold and ss_hot | 0.188 LSB | ss_hot, seed 17 | model |
| `model_missing_codes` | 0 in the same seeds | 0 | all 400 runs | model |
| `model_inl` (end-point fit) | at most 1 LSB in the same seeds | 0.289 LSB | ss_cold, seed 180 | model |
| `model_reversals` (stretch) | 0 in the same seeds | 0 | all 400 runs | model |
| `model_sndr` (9 MHz) | at least 46 dB, every corner | 49.02 dB | ss_hot | model |
| `model_sfdr` (stretch) | at least 60 dB | 64.8 dB | ss_hot | model |
| `model_agreement` | at most 1 LSB on every ramp sample at tt | 0 LSB | tt | model and extracted |
| `logic_bench` (failed checks) | 0 | 0 of 8350 samples | Icarus | logic |
| `logic_reset` (unknown outputs) | 0 | 0 of 115 edges | Icarus | logic |
| `flow_setup_slow`, `flow_hold_slow` | at least 0 ns, 5 % derate | 13.61, 0.278 ns | slow Liberty | routed logic |
| `flow_setup_fast`, `flow_hold_fast` | at least 0 ns, 5 % derate | 14.43, 0.118 ns | fast Liberty | routed logic |
| `flow_violations` | 0 | 0 | detailed route | routed logic |
| `comparator_offset_drawn` (`kremono_comparator`, 30 seeds) | at most 12 mV at tt | 4.01 mV | tt | extracted |
| `mdac7_settling_drawn` (`kremono_mdac`) | at most 0.2 % | 0.0223 % | ss_hot | extracted |

All three configurations end SIGNOFF PASS, and both analog configurations pass DRC and LVS on every drawn leaf. That
DRC is the kit's KLayout deck, whose wide-line spaces (M1.e, Mn.e) go unreported between two lines that are both
wider than the rule's width (0.3 µm, 0.39 µm). A KLayout separation check of those two rules with shielding off, run
once outside the repository on the seven leaves as built from the layout scripts of commit 1e7dbaa, found no space
under its limit on Metal1 to Metal5. The four planted faults are each caught: `stage1_trim_on_cf` (the stage-1 trim
moved from Cs to Cf in the schematic) and `mdac_units_swapped` (one Cf unit given to Cs in the layout script) by
`dac_step`, `bootstrap_boost_cap_tenth` (the boost capacitor drawn a tenth of its size, which the model carries into
its harmonics) by `model_sndr`, and `stage3_one_period_short` (stage 3's digit added a period early in the logic) by
`logic_bench`. `signoff/pending` lists every open item with its reason, and CI prints it: four budgets of the plan
(comparator kickback, the early phase's lead at ss_hot, the stage-1 threshold error at ff_cold, and the amplifier's
current), and the clock windows in a settled period. The runs outside CI, at the crossings of the specification's
ranges and with a 9 MHz input, are in `doc/crossings.rst`.

After that CI run one number in a deck changed, and the whole `.ci/run` was not run again: the model's threshold
search now starts with a 24 mV step instead of 16 mV, because 37 of the 6000 thresholds in CI had met the edge of
its ±28 mV reach. `signoff sim` after the change, with the same extracted leaves, gave a DNL of at most 0.126 LSB
and an INL of at most 0.278 LSB over 8 seeds at each of ss_cold and ss_hot, SNDR 49.11 to 49.18 dB at the four
corners, a largest difference of 0 LSB from the transistors at tt, and no threshold further than 30 mV from its
ideal.

## Interface

| Port | Direction | Meaning |
| --- | --- | --- |
| VINP, VINN | in | differential input, 0.8 Vpp full scale around 0.6 V |
| VRP, VRN | in | references, 0.8 V and 0.4 V (Vr = 0.4 V) |
| IBIAS | in | 20 µA bias current, sunk by the macro |
| CLK | in | 20 MHz clock, 0 to VDD |
| VDD, VSS | supply | 1.08 to 1.32 V |
| B1H .. B7L, B8 | out | raw decisions of the analog macro `kremono` |
| code[7:0], valid | out | corrected code of `kremono_correct`, five periods after the sample |

CODE is the sum over the stages of D(i)·2^(7−i), with D(i) = B(i)H + B(i)L, plus B8.

## Files

| Path | Contents |
| --- | --- |
| `xschem/` | the leaf schematics and their symbols, the sources from which xschem writes the netlists, with the reason for each size beside the device |
| `layout/` | a Magic Tcl script for each drawn leaf, which the Makefile runs into `build/layout/` |
| `spice/` | the levels above the leaves: `amplifier`, `mdac1`, `mdac`, `stage1`, `stage`, `kremono` |
| `rtl/kremono_correct.sv` | delay alignment and redundant-sign correction, run inside the benches through `d_cosim` and Icarus |
| `model/` | the real-number model `kremono_model.sv`, its driver `model_bench.sv`, and the instance that the benches include |
| `flow/kremono_correct/` | the ORFS configuration and constraints of the correction logic |
| `benches/` | one ngspice deck per bench, the model's characterisation decks (`model_*.sp`, `model_*.ctl`), and the logic benches in SystemVerilog; `ramp64.inc` and `backend64.inc` are written by `tools/ramp_pwl.py` |
| `scripts/` | measurements on the benches' output (best-fit line of the ramp, back-end codes, loop margins), the model's characterisation and command benches, the logic bench and the flow |
| `tools/` | the ramp writer, the finger merge of the extracted netlists, the area estimate, and the picture makers for `doc/` |
| `tests/` | unit tests of the scripts and measurements, the finger merge, the correction logic and the area estimate, and checks that the benches' copies of the ramp warm-up, of the amplifier's bias-line devices and of the converter's instances match their sources; `tests/cases/` holds their inputs; `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items; `signoff/records/` the runs kept outside CI |
| `doc/` | the datasheet, the model, the design review, the design failures met on the way, the crossing runs, and pictures |

## Use

The project needs the `signoff` command, which judges every row of the specification. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list. It also needs
ngspice with `d_cosim`, xschem, Magic, netgen, KLayout, Icarus Verilog, OpenROAD and Yosys, the OpenROAD flow
scripts under `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT`.

    make ramp        # the whole converter at typical, printing its codes and figures
    make check       # build from source, unit tests, signoff run on each configuration, then the open items
    make crossings   # outside CI: each block's shortest bench at the crossings of the specification's ranges
    make threshold   # outside CI: the stage-1 threshold run with a full-scale 9 MHz input
    make power       # outside CI: the supply power of each block at typical
    make flow        # the correction logic through the OpenROAD flow, as the flow bench runs it
    make pictures    # the pictures in doc/, the plots from a signoff run's results (RUNS=...); needs librsvg2-bin

`make check` is the test command that CI runs (`.ci/run`). The clean-clone run of commit 634d4b1 took 30.7 minutes
of wall time on 8 cores and 213.4 minutes of CPU time (the user time that `time` prints), against the 60 minutes and
400 CPU-minutes that CI should stay within; the runs of commits 70b9837, c2a059b and 2df9c74 before it, with the
ramp's step capped at 1 ns, took 29.8 and 210.2, 40.6 and 282.8, and 44.2 and 309.7. In the 634d4b1 run the four
`adc_ramp` corners took 16.6 to 18.7 minutes each, and `agreement`, which signoff dispatches after every `model_lin`
run, started 21.7 minutes into the checks and took 7.7 minutes with its four segments. In the 2df9c74 run the
corners took 23.5 to 26.5 minutes each, the 400 `model_lin` runs 8.7 s of characterisation each, and `agreement`
started 31.5 minutes into the checks and took 11 minutes. The run of commit 5c1ccbe, with sixteen periods of
start-up in every whole-converter ramp and `agreement` in one piece, took 105.8 and 530 minutes. Its whole-converter
deck took about 29 s a simulated period against 19 s here on the same circuit, so the machine's speed alone can move
these times by half.

There are three configurations. `kremono` holds every locked row, on the whole converter and its blocks, with the
drawn leaves extracted. `kremono_mdac` and `kremono_comparator` hold the drawn last-stage MDAC and the drawn
comparator alone: DRC, LVS and their one row each on the extracted layout.

## Simulation notes

The converter benches start every source from 0 V in the first 10 ns, so the operating point is all zeros. Each bias
line of the whole converter carries the gates of seven amplifiers, roughly 40 to 55 pF by gate area, which the bias
generator charges from its 20 µA input in about 0.75 µs at ss_cold. `adc_ramp` therefore servoes each bias line and
VCMI to a replica of the bias generator with no load for the first 150 ns, and a 1 mS servo holds each amplifier's
CMFB gate at the level that puts its output common mode at VCM. After that both servos carry no current, so the bias
and the switched-capacitor loops run on their own for the whole ramp, which starts after eight periods at mid-scale.
At ss_cold, just before the first sample, the bias lines are within 0.1 mV and VCMI within 1 mV of their levels 200
ns later, and the output common mode of stages 1, 4 and 7 within 4 mV. The sixteen periods without the replica had
left the lines 2 mV and VCMI 40 mV from their levels at 1.5 µs. These levels come from the ss_cold deck of the CI
run of commit 2df9c74, stopped at 0.6 µs, and a 1.5 µs run of the old start, both with extracted leaves. `backend`,
whose bias feeds one amplifier, has no replica and waits ten periods. `startup` has no servo and shows those loops
settling from a supply ramp, with stage 7 and its loads in transistors and the gates of the other six amplifiers as
MOS capacitors on the bias lines; VCMI there carries stage 7 alone, not the summing-node switches of seven stages.
The two long decks (`adc_ramp`, `backend`) run with looser tolerances and trapezoidal integration, which cut their
time by about a third, and `startup` with a looser tolerance and gear integration; the block benches keep
`reltol=1e-4`. `backend` takes its phases from the bench, timed as `clkgen` makes them, while `adc_ramp` and
`clk_timing` run `clkgen` itself. `agreement` runs the `adc_ramp` deck in four segments of sixteen consecutive
samples side by side, each with its own start, because signoff dispatches it near the end of the checks.

Magic extracts every finger of a drawn transistor as a device of its own, which made the whole converter about
four times slower than its schematic. The Makefile takes signoff's extraction and merges the parallel fingers of
each transistor into one device (`tools/merge_fingers.py`), and the configurations point signoff at that netlist,
which it matches against the schematic and whose capacitance it checks. The kit scales mismatch by the device's
multiplier, so the merged devices keep their statistics.

`loops` breaks every feedback loop between two leaves and measures it by Middlebrook's double injection: each
stage's differential loop between the switched-capacitor network and the amplifier, the common-mode loop between
`cmfb` and the CMFB gates, and each booster's loop between the booster and its cascode gate.
`doc/design_failures.rst` gives the reasons behind these choices.
