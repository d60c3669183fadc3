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
`booster_p`, and the comparator. Every bench simulates those leaves from their extracted layout, the whole converter
included. The amplifier boosts both of its cascodes, so it keeps its gain with the outputs at a full-scale residue
on a 1.08 V supply. The real-number model, the logic's own bench and its flow are still to come (see
`signoff/pending`).

## Results

RESULTS_TABLE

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
| `tests/` | unit tests of the scripts, the SFDR measure, the finger merge and the correction logic; `tests/cases/` holds their inputs; `tests/faults/` the planted faults |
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

`make check` is the test command that CI runs (`.ci/run`). CI_TIMES

There are three configurations. `kremono` holds every locked row, on the whole converter and its blocks, with the
drawn leaves extracted. `kremono_mdac` and `kremono_comparator` hold the drawn last-stage MDAC and the drawn
comparator alone: DRC, LVS and their one row each on the extracted layout.

## Simulation notes

The converter benches start every source from 0 V in the first 10 ns, so the operating point is all zeros, and
give the supply, bias and references ten periods at mid-scale before the ramp. For the first 150 ns a 1 mS servo
holds each amplifier's CMFB gate at its settled level, and then carries no current, so the switched-capacitor
loops run on their own for the whole ramp. `startup` has no servo and shows those loops settling from a supply
ramp. The long decks (`adc_ramp`, `backend`, `startup`) run with looser tolerances and trapezoidal integration,
which cut their time by about a third; the block benches keep `reltol=1e-4`. `backend` takes its phases from the
bench, timed as `clkgen` makes them, while `adc_ramp` and `clk_timing` run `clkgen` itself.

Magic extracts every finger of a drawn transistor as a device of its own, which made the whole converter about
four times slower than its schematic. The Makefile takes signoff's extraction and merges the parallel fingers of
each transistor into one device (`tools/merge_fingers.py`), and the configurations point signoff at that netlist,
which it matches against the schematic and whose capacitance it checks. The kit scales mismatch by the device's
multiplier, so the merged devices keep their statistics.

`loops` breaks every feedback loop between two leaves and measures it by Middlebrook's double injection: each
stage's differential loop between the switched-capacitor network and the amplifier, the common-mode loop between
`cmfb` and the CMFB gates, and each booster's loop between the booster and its cascode gate.
`doc/design_failures.rst` gives the reasons behind these choices.
