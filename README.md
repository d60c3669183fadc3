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

This is the first cut: every block is transistors on the kit's models, the whole converter converts a ramp at
every corner in ngspice, and every transistor row of the specification has its bench. Nothing is drawn yet, and
the real-number model, the logic's own bench and its flow are still to come (see `signoff/pending`).

## Results

All figures come from the schematic (no layout is drawn yet), from the sign-off run of `make check` in CI,
on 8 cores. Each is the worst over the corners and seeds that its row names: tt, ss_cold and ss_hot at 1.08 V,
and ff_cold at 1.32 V.

| Row | Bench | Limit | Worst | Where |
| --- | --- | --- | --- | --- |
| Function at typical: worst distance of the 64-sample ramp from its best-fit line | `adc_ramp` | 1 LSB | 0.005 LSB | tt |
| Function at every corner | `adc_ramp` | 1 LSB | 0.007 LSB | ss_cold |
| Ramp slope against 1 LSB per 3.125 mV (project row) | `adc_ramp` | 2 % | 0.0003 % | ss_cold |
| Power from VDD and Vr at 20 MS/s | `adc_ramp` | 10 mW | 3.43 mW | tt |
| Back-end code reversals, 20 seeds | `backend` | 0 | 0 | ss_cold, ss_hot |
| Back-end codes 0 to 3 all present, 20 seeds (project row) | `backend` | 0 missing | 0 | ss_cold, ss_hot |
| Back-end transition error, 20 seeds (project row) | `backend` | 50 mV | 22.1 mV | ss_hot, sample 7 |
| Comparator offset sigma, 30 seeds | `comp_offset` | 12 mV | 6.23 mV | ss_hot |
| Stage 7 settling error 20 ns into amplification | `mdac7_settle` | 0.2 % | 0.010 % | ss_hot |
| Stage 7 loop phase margin | `loops` | 60° | 86.8° | ss_hot |
| Least phase margin of every loop | `loops` | 60° | 84.7° | ff_cold |
| Greatest residue gain of stages 1 to 6 | `stage_gain` | 2 | 1.9932 | ss_cold |
| Greatest residue gain, 20 seeds | `stage_gain` | 2 | 1.9942 | ss_cold, sample 15 |
| Greatest DAC step c·f (project row) | `stage_gain` | 0.999 | 0.9957 | ff_cold |
| Greatest DAC step c·f, 20 seeds (project row) | `stage_gain` | 0.999 | 0.9966 | ss_cold, sample 15 |
| Start-up, from VDD at 90 % to bias and CMFB within 1 % | `startup` | 2 µs | 0.30 µs | ss_hot (`signoff sim` at the four corners, after the deck went back to gear integration) |

At every corner the converter returns exactly the code at the centre of each of the 64 ramp steps (2, 6, 10 to
254). The model rows, the logic's bench and flow rows and the layouts are not built yet, and the budgets of the
plan that the first cut misses (OTA gain, comparator kickback and decision time) are listed with their figures in
`signoff/pending`, which CI prints.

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
| `cells/` | the leaf cells as hand-written SPICE subcircuits, with the reason for each size beside the device |
| `xschem/` | their xschem schematics and symbols, drawn from `cells/` by `tools/spice2sch.py` (generated, do not edit) |
| `spice/` | the levels above the leaves: `stage1`, `stage`, `kremono` |
| `rtl/kremono_correct.sv` | delay alignment and redundant-sign correction, run inside the benches through `d_cosim` and Icarus |
| `benches/` | one ngspice deck per bench; `ramp64.inc` and `backend64.inc` are written by `tools/ramp_pwl.py` |
| `scripts/` | measurements on the benches' samples (best-fit line of the ramp, back-end codes) |
| `tests/` | unit tests of the scripts, the SFDR measure and the correction logic; `tests/cases/` holds their inputs, written by `tests/make_cases.py` |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | the design review, the design failures met on the way |

## Use

The project needs the `signoff` command, which judges every row of the specification. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list. It also needs
ngspice with `d_cosim`, xschem, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`.

    make ramp      # the whole converter at typical, printing its codes and figures
    make check     # build from source, unit tests, signoff run on each configuration, then the open items

`make check` is the test command that CI runs (`.ci/run`). On 8 cores the whole of `.ci/run` took 42
minutes in its last clean-clone run (SIGNOFF OPEN), and the whole-converter deck 28 to 33 minutes a corner in
an earlier run, with ff_cold the longest; the four corners run side by side. `make ramp` takes about 30 minutes.

## Simulation notes

The converter benches start every source from 0 V in the first 10 ns, so the operating point is all zeros, and
give the supply, bias and references ten periods at mid-scale before the ramp. For the first 150 ns a 1 mS servo
holds each OTA's CMFB gate at its settled level, and then carries no current, so the switched-capacitor loops run
on their own for the whole ramp. `startup` has no servo and shows those loops settling from a supply ramp.
The long decks (`adc_ramp`, `backend`, `startup`) run with looser tolerances and trapezoidal integration, which
cut their time by about a third; the block benches keep `reltol=1e-4`. `backend` takes its phases from the bench,
timed as `clkgen` makes them, while `adc_ramp` runs `clkgen` itself. `doc/design_failures.rst` says why.
