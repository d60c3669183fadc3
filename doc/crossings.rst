Crossing runs
=============

CI runs every bench at tt, ss_cold, ss_hot and ff_cold. Those four corners tie slow transistors to a low supply
and slow passives, and fast transistors to a high supply and fast passives. The specification's ranges also allow
the other pairings, so each block's shortest bench is run once more, outside CI, at the crossings below. The
runs use the same decks and the same netlists as CI, with the drawn leaves (``mdac_sc``, ``ota``, ``cmfb``,
``booster_n``, ``booster_p``, ``comparator``, ``bias``) simulated from their extracted layout and every other
leaf from its schematic. They have no mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.08 V
     - 0 °C
     - wcs (also a CI corner)
   * - ff_hot_lv
     - ff
     - 1.08 V
     - 85 °C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - 0 °C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - 0 °C
     - wcs

``make -j4 crossings`` runs the benches through ``signoff sim`` with the corners of
``signoff/records/kremono_records.toml`` and writes one line of figures per bench and corner into
``build/records/crossings.CORNER``. The figures below come from one such run on the sources of commit 634d4b1.

Results
-------

Each row gives the figure, the limit that CI holds it to (a locked row, a project row of
``signoff/kremono.toml``, or a budget of the plan where no row exists) and what each crossing gave.

.. list-table::
   :header-rows: 1
   :widths: 26 16 12 12 12 12

   * - Figure (bench)
     - Limit
     - ss_cold
     - ff_hot_lv
     - ss_cold_bcs
     - ff_cold_wcs
   * - Boost voltage (``bootstrap``)
     - within 50 mV of VDD
     - 1.08 V
     - 1.08 V
     - 1.08 V
     - 1.32 V
   * - Switch on-resistance, 0.4 to 0.8 V (``bootstrap``)
     - at most 150 Ω
     - 121.6 Ω
     - 96.9 Ω
     - 132.8 Ω
     - 54.9 Ω
   * - Worst device stress, input up to VDD (``bootstrap``)
     - at most 1.5 V (``switch_stress``)
     - 1.374 V
     - 1.226 V
     - 1.328 V
     - 1.487 V
   * - Sampled 9 MHz sine, SFDR (``bootstrap``)
     - at least 62 dB
     - 73.9 dB
     - 80.5 dB
     - 74.0 dB
     - 86.9 dB
   * - Amplifier gain at a full-scale residue (``ota_gain``)
     - at least 63 dB (``ota_gain_fs``)
     - 71.8 dB
     - 67.5 dB
     - 71.5 dB
     - 73.4 dB
   * - Amplifier GBW, 440 fF load (``ota_gain``)
     - at least 200 MHz
     - 336 MHz
     - 297 MHz
     - 345 MHz
     - 378 MHz
   * - Stage 7 phase margin (``loops``)
     - at least 60° (``mdac7_pm``)
     - 82.4°
     - 80.9°
     - 80.0°
     - 82.3°
   * - Least margin of every loop, boosters included (``loops``)
     - at least 60° (``stability``)
     - 68.7°
     - 69.9°
     - 67.4°
     - 66.4°
   * - Stage 7 settling error at 20 ns (``mdac7_settle``)
     - at most 0.2 %
     - 0.0028 %
     - 0.0225 %
     - 0.0069 %
     - 0.0017 %
   * - Stage 1 settling error at 20 ns (``mdac1_settle``)
     - at most 0.05 % (``mdac1_settling``)
     - 0.0082 %
     - 0.0381 %
     - 0.0029 %
     - 0.0047 %
   * - Greatest stage gain (``stage_gain``)
     - at most 2
     - 1.9963
     - 1.9919
     - 1.9963
     - 1.9947
   * - Greatest DAC step (``stage_gain``)
     - at most 0.999 Vr (``dac_step``)
     - 0.99699
     - 0.99607
     - 0.99701
     - 0.99672
   * - Stage input and Cf switch resistance (``switch_ron``)
     - at most 1 kΩ on the input
     - 785 Ω, 1.58 kΩ
     - 288 Ω, 577 Ω
     - 785 Ω, 1.58 kΩ
     - 170 Ω, 340 Ω
   * - Comparator offset, no mismatch (``comp_offset``)
     - (offset sigma at most 12 mV, in seeds)
     - −0.83 mV
     - −0.90 mV
     - −0.84 mV
     - −0.81 mV
   * - Decision for 1 mV (``comp_speed``)
     - inside the non-overlap
     - 0.73 ns
     - 0.37 ns
     - 0.73 ns
     - 0.23 ns
   * - Input kickback behind 100 Ω (``comp_speed``)
     - at most 5 mV (plan)
     - 7.95 mV
     - 10.28 mV
     - 7.95 mV
     - 11.55 mV
   * - Non-overlap, least and greatest (``clk_timing``)
     - 0.5 to 1.5 ns
     - 1.385, 1.401 ns
     - 0.950, 0.951 ns
     - 1.377, 1.399 ns
     - 0.638, 0.646 ns
   * - Lead of the early phases (``clk_timing``)
     - 0.3 to 0.8 ns (plan)
     - 0.633 to 0.656 ns
     - 0.589 to 0.621 ns
     - 0.631 to 0.654 ns
     - 0.396 to 0.416 ns
   * - Comparator clock after its early phase (``clk_timing``)
     - 0.1 to 0.2 ns
     - 0.189 ns
     - 0.141 to 0.142 ns
     - 0.176 to 0.178 ns
     - 0.127 to 0.128 ns
   * - Comparator clock ahead of the driving phase's fall (``clk_timing``)
     - at least 0.2 ns
     - 0.445 ns
     - 0.446 ns
     - 0.453 ns
     - 0.269 ns
   * - Start-up, bias and loops ready (``startup``)
     - at most 2 µs
     - 0.649 µs
     - 0.749 µs
     - 0.649 µs
     - 0.549 µs
   * - Back end: reversals, missing codes, worst transition (``backend``)
     - 0, 0, at most 50 mV
     - 0, 0, 1.32 mV
     - 0, 0, 1.31 mV
     - 0, 0, 1.32 mV
     - 0, 0, 1.32 mV

Every block works at every crossing, and every row that CI holds is met there. The one figure outside its budget is
the comparator's input kickback, which is larger at the fast corners (11.55 mV at ff_cold_wcs, and 11.55 mV at
ff_cold in a ``signoff sim`` run of ``comp_speed``) than at the slow ones. It stays in ``signoff/pending``. The
kick comes after the top-plate switch has opened, so it can't change the sampled charge, and it reaches the other
comparator of the stage while that one is already regenerating. The back end, whose deck holds stage 7 with its two
comparators and the extra comparator, placed its transitions within 1.32 mV of ideal at every crossing. The Cf
switch's 1.58 kΩ at ss_cold, with the 150 fF of Cf, puts its pole near 0.67 GHz, eight times stage 7's 78 MHz
crossover. The stage-input gate's 785 Ω is inside its 1 kΩ budget.

The clock figures are measured in the third clock period of the whole converter, 100 to 150 ns after the supply
rises. That is inside the start-up of the bias lines, which takes about 0.75 µs at ss_cold, so the analog nodes
that load the clock lines are not yet at their final levels. With the clock deck of commit a104dac the figures
moved by up to 25 ps at ff_cold between the second and the third period (0.664 to 0.639 ns of non-overlap), so
figures within a few tens of picoseconds of a limit deserve a run that measures a later period.

Stage-1 threshold run
---------------------

``make threshold`` runs the whole converter, drawn leaves extracted, with a full-scale 9.0625 MHz sine (29/64 of
the sample rate) through 100 Ω, at ss_cold and ff_cold. For each of 32 samples, taken from period 16 on once the
bias lines have settled, ``stage1_threshold`` compares the input that the stage-1 comparators see as their latch
clock rises with the input that stage 1 holds on Cs when PH1E falls. The difference adds to the comparators' own
offset. The figures below come from a run on the sources of commit 634d4b1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst error
     - RMS error
     - Worst sample
   * - ss_cold
     - 6.24 mV
     - 4.24 mV
     - 21
   * - ff_cold
     - 9.24 mV
     - 4.41 mV
     - 15

The plan allows 0.3 ns of skew between the sample and the comparators, 7 mV on this input. At ss_cold the worst
sample is inside it. At ff_cold one sample reaches 9.24 mV. A copy of the ff_cold deck that also printed every
sample shows that most of the error is not skew. The latch clock rises 0.117 ns after PH1E at every sample, and the
sine moves by at most 2.7 mV in that time, but near its peaks, where it barely moves, the comparators still see the
input 2 to 6 mV away from the held value, and 9.24 mV on sample 15, at +0.393 V. The input pins carry a disturbance
just after the top-plate switches open, which the comparators latch on. What sets its size, and why that one sample
is larger, has not been found yet, and the miss stays in ``signoff/pending``. The threshold budget that the skew is
part of still holds: 4 sigma of offset (17.2 mV in CI), this 9.24 mV and the ladder's error together stay well
inside Vr/8 = 50 mV.
