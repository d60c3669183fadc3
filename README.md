# Kremono

Kremono is an 8-bit, 20 MS/s pipelined ADC IP for the receive channel of a wearable ultrasound patch, on IHP
SG13G2 lv MOS at 1.2 V. Seven flip-around 1.5-bit stages follow each other with no front sample-and-hold. Stage 1
samples the input through a single-capacitor bootstrapped switch. Stage 7 is a full 1.5-bit MDAC, and one extra
comparator on its residue gives the redundant last bit, so the back end can't reverse a code while every
comparator offset stays under Vr/4. In stages 1 to 7 the sampling capacitor is drawn slightly smaller than the
feedback capacitor, so the DAC step stays below Vr and the front end can't reverse a code either. Synthesisable
logic aligns the stage decisions in time and adds them with redundant-sign correction.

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
its gain with the outputs at a full-scale residue on a 1.08 V supply. The real-number model, the logic's own bench
and its flow are still to come (see `signoff/pending`).

## Results

Each row is held by `signoff run` in CI. The figures are the worst of the last clean-clone `.ci/run`, over the
corners and seeds that the row names. "Extracted" means that every drawn leaf in the bench was simulated from its
extracted layout (capacitance only) and every other leaf from its schematic; "schematic" means that the bench
holds no drawn leaf. The worst stage gain and DAC step are stage 1's, whose switched-capacitor network
(`mdac1_sc`) is not drawn yet.

| Row | Limit | Worst in CI | At | From |
| --- | --- | --- | --- | --- |
| `function_tt` (ramp fit error) | at most 1 LSB at tt | 0.0068 LSB | tt | extracted |
| `function` (ramp fit error) | at most 1 LSB, every corner | 0.0176 LSB | ff_cold | extracted |
| `function_slope` | within 2 %, every corner | 0.0016 % | ff_cold | extracted |
| `power` (supply and Vr) | at most 10 mW at tt | 4.06 mW | tt | extracted |
| `backend_reversals` | 0 in 20 seeds, ss_cold and ss_hot | 0 | all 40 runs | extracted |
| `backend_codes` (missing codes) | 0 in the same seeds | 0 | all 40 runs | extracted |
| `backend_transitions` | at most 50 mV (Vr/8) | 7.36 mV | ss_cold, seed 17 | extracted |
| `comparator_offset` (sigma, 30 seeds) | at most 12 mV, every corner | 4.28 mV | ss_hot | extracted |
| `mdac7_settling` (error at 20 ns) | at most 0.2 % | 0.0223 % | ss_hot | extracted |
| `mdac7_pm` | at least 60° at ss_cold and ss_hot | 82.4° | ss_cold | extracted |
| `stability` (least margin, every loop) | at least 60° | 65.6° | ff_cold (a booster loop) | extracted |
| `stage_gain` | at most 2 | 1.9963 | ss_cold | extracted |
| `stage_gain_mc` (20 seeds) | at most 2 | 1.99757 | ss_cold, seed 16 | extracted |
| `dac_step` | at most 0.999 Vr | 0.99699 | ss_cold | extracted |
| `dac_step_mc` (20 seeds) | at most 0.999 Vr | 0.99819 | ss_cold, seed 16 | extracted |
| `startup` | at most 2 µs | 0.799 µs | ss_hot | extracted |
| `mdac1_settling` (stage 1, error at 20 ns) | at most 0.05 % | 0.0415 % | ss_hot | extracted |
| `ota_gain_fs` (gain at a full-scale residue) | at least 63 dB | 68.3 dB | ss_hot | extracted |
| `clock_nonoverlap_min`, `_max` | 0.5 to 1.5 ns | 0.639, 1.420 ns | ff_cold, ss_hot | extracted loads |
| `clock_latch_delay_min`, `_max` | 0.1 to 0.2 ns | 0.116, 0.186 ns | ff_cold, ss_cold | extracted loads |
| `clock_latch_ahead` | at least 0.2 ns | 0.271 ns | ff_cold | extracted loads |
| `switch_stress` (bootstrap) | at most 1.5 V | 1.453 V | ff_cold | schematic |
| `comparator_offset_drawn` (`kremono_comparator`, 30 seeds) | at most 12 mV at tt | 4.01 mV | tt | extracted |
| `mdac7_settling_drawn` (`kremono_mdac`) | at most 0.2 % | 0.0223 % | ss_hot | extracted |

Both analog configurations pass DRC and LVS on every drawn leaf, and both end SIGNOFF PASS. `kremono` ends
SIGNOFF OPEN, because the model rows, the logic bench and the flow rows are not built yet. The two planted faults,
`stage1_trim_on_cf` (the stage-1 trim moved from Cs to Cf in the schematic) and `mdac_units_swapped` (one Cf unit
given to Cs in the layout script), are both caught by `dac_step`. `signoff/pending` lists every open item with its
reason, and CI prints it. Three budgets of the plan are missed and listed there: the comparator's input
kickback (7.0 to 11.6 mV against 5 mV, from `comp_speed` run by `signoff sim` at the four corners), the early
phase's lead at ss_hot (0.808 ns against 0.8 ns, from `clk_timing` in CI), and the stage-1 threshold error at
ff_cold (9.24 mV on one sample against 7 mV, from `make threshold`). The runs outside CI, at the crossings of the
specification's ranges and with a 9 MHz input, are in `doc/crossings.rst`. The areas below are those that
`signoff run` reports for the drawn cells of `kremono_mdac` in CI.

| Drawn leaf | Area |
| --- | --- |
| `mdac_sc` | 8243 µm² |
| `bias` | 5478 µm² |
| `ota` | 3556 µm² |
| `cmfb` | 762 µm² |
| `booster_p` | 427 µm² |
| `comparator` | 348 µm² |
| `booster_n` | 336 µm² |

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
| `benches/` | one ngspice deck per bench; `ramp64.inc` and `backend64.inc` are written by `tools/ramp_pwl.py` |
| `scripts/` | measurements on the benches' output (best-fit line of the ramp, back-end codes, loop margins) |
| `tools/` | the ramp writer, the finger merge of the extracted netlists, and the picture makers for `doc/` |
| `tests/` | unit tests of the scripts, the SFDR measure, the finger merge and the correction logic, and checks that the benches' copies of the ramp warm-up and of the amplifier's bias-line devices match their sources; `tests/cases/` holds their inputs; `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items; `signoff/records/` the runs kept outside CI |
| `doc/` | the design review, the design failures met on the way, the crossing runs, and pictures |

## Use

The project needs the `signoff` command, which judges every row of the specification. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list. It also needs
ngspice with `d_cosim`, xschem, Magic, netgen, KLayout, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`.

    make ramp        # the whole converter at typical, printing its codes and figures
    make check       # build from source, unit tests, signoff run on each configuration, then the open items
    make crossings   # outside CI: each block's shortest bench at the crossings of the specification's ranges
    make threshold   # outside CI: the stage-1 threshold run with a full-scale 9 MHz input
    make pictures    # the pictures in doc/ (needs Debian's librsvg2-bin)

`make check` is the test command that CI runs (`.ci/run`). The last clean-clone run took 47.3 minutes of wall time
on 8 cores and 308.4 minutes of CPU time (the user time that `time` prints), against a ceiling of 400 CPU-minutes
for the whole of CI. The run before it, with the same benches and figures, took 53.8 and 382.6 minutes on the same
machine, so the machine's speed alone moves the CPU time by a fifth. The four whole-converter ramps take 37 to 45
minutes each and the 40 back-end runs about 3 minutes each, which together are three quarters of it.

There are three configurations. `kremono` holds every locked row, on the whole converter and its blocks, with the
drawn leaves extracted. `kremono_mdac` and `kremono_comparator` hold the drawn last-stage MDAC and the drawn
comparator alone: DRC, LVS and their one row each on the extracted layout.

## Simulation notes

The converter benches start every source from 0 V in the first 10 ns, so the operating point is all zeros, and give
the supply, bias and references time at mid-scale before the ramp: sixteen periods in `adc_ramp` and ten in
`backend`, whose bias feeds one amplifier. Each bias line carries the gates of seven amplifiers, roughly 40 to 55
pF by gate area, which the bias generator charges from its 20 µA input, and at ss_cold the lines take about 0.75 µs
to settle. For the first 150 ns a 1 mS servo holds each amplifier's CMFB gate at the level that puts its output
common mode at VCM, and then carries no current, so the switched-capacitor loops run on their own for the whole
ramp. `startup` has no servo and shows those loops settling from a supply ramp, with stage 7 and its loads in
transistors and the gates of the other six amplifiers as MOS capacitors on the bias lines. The two long decks
(`adc_ramp`, `backend`) run with looser tolerances and trapezoidal integration, which cut their time by about a
third, and `startup` with a looser tolerance and gear integration; the block benches keep `reltol=1e-4`. `backend`
takes its phases from the bench, timed as `clkgen` makes them, while `adc_ramp` and `clk_timing` run `clkgen`
itself.

Magic extracts every finger of a drawn transistor as a device of its own, which made the whole converter about
four times slower than its schematic. The Makefile takes signoff's extraction and merges the parallel fingers of
each transistor into one device (`tools/merge_fingers.py`), and the configurations point signoff at that netlist,
which it matches against the schematic and whose capacitance it checks. The kit scales mismatch by the device's
multiplier, so the merged devices keep their statistics.

`loops` breaks every feedback loop between two leaves and measures it by Middlebrook's double injection: each
stage's differential loop between the switched-capacitor network and the amplifier, the common-mode loop between
`cmfb` and the CMFB gates, and each booster's loop between the booster and its cascode gate.
`doc/design_failures.rst` gives the reasons behind these choices.
