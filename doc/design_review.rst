Design review
=============

The plan was reviewed twice before any design work, by reading it against the specification and working concrete
cases through it by hand. The first review found seven faults and the second three more (entries 1 to 10). The
first cut was then reviewed as built, which found six more (entries 11 to 16), and the model's characterisation
found one more in the circuit (entry 17). Each entry gives the failing case, how bad it is, what was changed, and
the test or run that now covers it, with what that run showed.

"CI" below is the last clean-clone ``.ci/run``. Every bench there simulates the drawn leaves (``mdac_sc``, ``ota``,
``cmfb``, ``booster_n``, ``booster_p``, ``comparator``, ``bias``) from their extracted layout and the other leaves
from their schematics, so CI figures that involve a drawn leaf are extracted-layout figures. "The crossings" are
the runs of ``doc/crossings.rst``, on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 1
     - A stage-1 comparator that resolves late (ss_cold, input 0.5 mV above +Vr/4) under a rule where an
       undecided comparator selects the mid code. The DAC then used D = 1 while the logic captured D = 2, giving
       code 224 instead of 160.
     - blocks function
     - The DAC follows the comparators as they resolve (``dac_logic``: SELP = PHA·HP, SELN = PHA·LN,
       SELZ = PHA·HN·LP), so with no decision no reference is connected. Comparators are clocked from PH1E/PH2E.
       The logic captures each decision half a period later, at the clock edge that ends its hold.
     - ``backend`` places two ramp steps 0.5 mV either side of each threshold (±Vr/4 of stage 7's comparators,
       and −Vr/2, 0, +Vr/2 of the code). In CI's 20 seeds at each of ss_cold and ss_hot there was no reversal and
       no missing code, and the worst transition sat 7.36 mV from ideal against the Vr/8 budget. At the four
       crossings, without mismatch, the worst was 1.32 mV. ``comp_speed`` (``signoff sim``, extracted comparator)
       decides a 1 mV overdrive in 0.39 ns at tt and 0.73 ns at ss_cold. At ss_cold the latch clock rises 0.19 ns
       after PH1E falls and the next phase 2.0 ns after it (CI), so the decision is made 0.92 ns after PH1E falls,
       1.1 ns before the next phase rises.
   * - 2
     - Comparators latched 0.2 to 0.5 ns after PH1 fell, up to 1.4 ns after the MDAC sample. At a full-scale
       9 MHz input that is up to 32 mV of threshold error, which with 4 sigma of offset overflowed the Vr/8
       budget.
     - breaks a budget
     - Comparators are clocked 0.1 to 0.2 ns after PH1E/PH2E fall (LAT1, LAT2 in ``clkgen``), a window that
       entry 12 made hold with the real loads.
     - The clock windows are project rows, measured inside the whole converter (entry 12). ``stage1_threshold``
       runs the whole converter with a full-scale 9 MHz input and measures, for each stage-1 comparator, the
       input change between the MDAC's sample and the latch edge. At ss_cold the worst of 32 samples was
       6.24 mV, inside the plan's 7 mV, and at ff_cold one sample reached 9.24 mV with an RMS of 4.41 mV
       (``make threshold``, ``doc/crossings.rst``). The ff_cold miss is listed in
       ``signoff/pending``; with 4 sigma of offset it stays well inside the Vr/8 threshold budget.
   * - 3
     - A gain of at most 2 does not stop a reversal. With Cs/Cf = 1.003 and f = 0.9978 the gain is 1.9986 but
       the DAC step is 1.0008·Vr.
     - breaks rows
     - Cs is drawn 0.25 % (stage 1) and 0.45 % (stages 2 to 7) below Cf, and the OTA aims at 63 dB.
     - ``stage_gain`` prints ``dac_step_max`` beside ``gain_max``. The project rows ``dac_step`` (every corner)
       and ``dac_step_mc`` (20 seeds at ss_cold and ss_hot) hold it at most 0.999. In CI the DAC step was at most
       0.99699 over the corners and 0.99819 in the seeds, and the gain at most 1.9963 and 1.99757, all at ss_cold.
   * - 4
     - The 200-seed model rows with a block bench per seed, and the whole converter at ss_cold, both near the
       CI time limit.
     - breaks CI
     - A few small characterisation decks a sample for the model, each of them only the blocks that it
       measures, with the comparators' search altered in place rather than re-parsed, and ``minutes = 75`` on
       ``adc_ramp`` with the common-mode loops started settled. Merging the parallel fingers of the extracted
       netlists (``tools/merge_fingers.py``) brought the extracted converter back to the speed of its schematic.
     - In CI (commit 5c1ccbe) the whole-converter deck, 85 periods long with sixteen at mid-scale for the
       start-up, took 40 to 44 minutes a corner, and the whole ``.ci/run`` 105.8 minutes and 530 CPU-minutes,
       because ``agreement``'s ramp is dispatched only after every earlier row's runs. The deck now servoes its
       bias lines to an unloaded replica of the bias generator for its first 150 ns and starts the ramp after
       eight periods, with the lines closer to their final levels than sixteen periods had brought them.
       ``agreement`` runs it as four segments side by side, and the model's characterisation saves three
       operating points a sample. In CI (commit 2df9c74) the deck took 23.5 to 26.5 minutes a corner, every code
       of the ramp was exact at the four corners, and the whole ``.ci/run`` took 44.2 minutes and 309.7
       CPU-minutes.
   * - 5
     - Minimum-length transmission gates passing 0.55 to 0.6 V at ss_cold and 1.08 V are nearly off, which puts
       a pole near stage 7's crossover.
     - breaks a row
     - Every mid-rail signal switch is long-channel or bootstrapped.
     - ``switch_ron`` on the extracted ``mdac_sc`` at ss_cold across 0.35 to 0.85 V gave 785 Ω on the stage
       input and 1.58 kΩ in the Cf path (crossings), whose pole with the 150 fF Cf sits near 0.67 GHz, eight
       times stage 7's 78 MHz crossover. Stage 7's loop kept 82.4° at ss_cold in CI.
   * - 6
     - A bootstrap charged through an NMOS whose gate is lifted to 2VDD − Vt stops near 0.9 V at ss_cold.
     - degrades margin
     - One boost capacitor, recharged through a PMOS gated by the boosted node, with its n-well on the top plate.
     - ``bootstrap`` (schematic, ``signoff sim``) at ss_cold holds 1.08 V on the boost capacitor, the full
       supply, and keeps the switch under 122 Ω from 0.4 to 0.8 V.
   * - 7
     - The stress budget "1.5 V across any two terminals" fails by construction on a bootstrapped gate.
     - wrong budget
     - Stress is stated as \|VGS\|, \|VGD\| and \|VDS\| at most 1.5 V, boosted nodes up to VIN + VDD above the
       substrate.
     - ``bootstrap`` prints ``vstress_max_v`` over every device, and the project row ``switch_stress`` holds it
       (entry 15).
   * - 8
     - A converter whose comparators never decide at a corner gives a constant code. A best-fit line through a
       constant fits it exactly, so ``fit_err_lsb`` = 0 and the function rows pass on a dead converter.
     - hides a failure
     - ``scripts/ramp_fit.py`` fits CODE against the applied input and prints ``slope_err_pct``, the fitted slope
       against 1 LSB per 3.125 mV. The project row ``function_slope`` holds it within 2 % at every corner.
     - ``tests/test_scripts.py`` feeds a constant ramp (``tests/cases/ramp_dead.txt``): the slope error is
       100 %.
   * - 9
     - With B8 stuck at 0 the back end gives D7 alone (codes 0, 1, 2), which never reverses, so
       ``backend_reversals`` passes while the extra comparator is dead.
     - hides a failure
     - ``scripts/backend_codes.py`` also prints ``missing_codes`` and ``transition_err_mv``, the worst distance of
       a misplaced sample from the ideal transitions at −Vr/2, 0 and +Vr/2. The project rows
       ``backend_codes`` and ``backend_transitions`` (at most Vr/8 = 50 mV) hold them in the same 20 seeds.
     - ``tests/cases/backend_stuck_b8.txt`` gives one missing code and a 100 mV transition error. CI's 40
       back-end runs printed ``missing_codes`` = 0.
   * - 10
     - One MDAC serves stages 2 to 7, but the plan gave stage 7 Cs = Cf. Once stage 7's layout stands for the
       cell, stages 2 to 6 would lose their 0.45 % margin and can exceed a gain of 2.
     - breaks a row after layout
     - Stage 7 uses the same reduced Cs as stages 2 to 6, so one schematic (``xschem/mdac_sc.sch``) and one
       layout (``layout/mdac_sc.tcl``) serve all six. Its DAC step can't reverse the code either way.
     - ``stage_gain`` simulates the extracted ``mdac_sc`` as stages 2 to 6 and ``mdac7_settle`` and ``loops``
       as stage 7. The planted layout fault ``mdac_units_swapped`` gives one Cf unit to Cs in the layout script,
       and CI's fault run catches it on ``dac_step``.
   * - 11
     - ``xschem/comparator.sch``, exported as a picture, showed 18 devices on a grid with a net label on every
       pin and no wire. Every leaf was drawn that way by a generator from SPICE cells, so no topology, matching
       pair or current path could be read from them.
     - serious
     - Every leaf is drawn by hand in xschem, halves mirrored, tails below, loads above, with wires and with
       labels only on ports and long nets, and the reason for each size beside the device. The xschem files are
       the sources and xschem writes the netlists into ``build/schematic``. The generator, its checks and the
       SPICE cells are gone.
     - Each of the fourteen schematics was exported as a picture with ``tools/schematic_png.sh`` and read. The
       comparator and the OTA are in ``doc/comparator_schematic.png`` and ``doc/ota_schematic.png``. CI
       netlists every leaf through xschem, and LVS matches each drawn leaf against that netlist in
       ``kremono_mdac`` (7 of 7 cells).
   * - 12
     - Inside the whole converter, with every real load, the comparator clocks rose 0.39 to 0.45 ns after the
       early phases fell at ss_cold and only 24 to 74 ps before the driving stage's phase fell. ``clk_timing``
       had put 0.42 pF on each LAT line against about 1.6 pF in the converter, and 0.65 pF on each early phase
       against about 0.1 pF.
     - serious
     - ``clk_timing`` runs the whole converter and measures its third clock period. Each LAT line follows its
       early phase through a 1 µm by 1 µm rppd resistor into four inv_16 drivers, whose RC part tracks the
       passives. The feedback delays of the non-overlap core gained two buffers. The project rows
       ``clock_nonoverlap_min``, ``clock_nonoverlap_max``, ``clock_latch_delay_min``, ``clock_latch_delay_max``
       and ``clock_latch_ahead`` hold the windows at the four corners.
     - In CI the non-overlap was 0.634 to 1.442 ns, the comparator clock delay 0.117 to 0.190 ns and its margin
       before the driving phase's fall at least 0.278 ns. The crossings gave 0.638 to 1.401 ns, 0.127 to
       0.189 ns and at least 0.269 ns. The early phase's lead reached 0.810 ns at ss_hot in CI, 10 ps over the
       plan's 0.8 ns, which stays listed in ``signoff/pending``. The windows are measured in the third period,
       while the bias lines are still settling at the slow corners, and a run in a settled period is listed
       there too.
   * - 13
     - With the distribution's ``python3`` first on PATH, ``pip install`` refused to install system-wide, and
       ``.ci/run`` stopped in its first second.
     - moderate
     - The Makefile makes a virtual environment under ``build/venv`` and installs pytest there. ``.ci/run``
       installs make and python3-venv through apt where they are missing.
     - ``.ci/run`` in a clean clone, with an empty HOME and a PATH of ``/usr/bin:/usr/local/bin:/bin`` on which
       the distribution's ``python3`` comes first, ended SIGNOFF OPEN for ``kremono``, with every failure on
       the pending list, and SIGNOFF PASS for ``kremono_mdac`` and ``kremono_comparator``, with exit status 0.
   * - 14
     - OTA DC gain 59.2 dB at ss_hot, 60.5 dB at ss_cold and 59.97 dB at ff, 85 °C, 1.08 V, against the plan's
       63 dB. With the outputs at a full-scale residue it fell to 48.8 dB at ss_hot.
     - moderate
     - Both cascodes of the folded-cascode core are gain-boosted (``booster_n``, ``booster_p``), and the sinks
       are 2 µm long. ``ota_gain`` measures the gain with the outputs held at ±Vr, and the project row
       ``ota_gain_fs`` holds it at 63 dB at every corner. ``loops`` measures each booster's own loop, and
       ``stability`` takes the least margin over every loop.
     - In CI the gain at a full-scale residue was 68.3 dB (ss_hot) to 73.2 dB, with the amplifier extracted.
       The crossings gave 67.5 dB (ff_hot_lv) to 73.4 dB and a GBW of 297 to 378 MHz. The least loop margin was
       65.6° in CI (a booster loop, ff_cold) and 66.4° at the crossings.
   * - 15
     - At ff_cold and 1.32 V, with the input driven up to the supply, XM10 of the bootstrap saw 1.50 V at
       VIN = 1.1 V and 1.61 V at 1.2 V, drain to source.
     - minor
     - XM12, a PMOS on PHB, holds the source of XM10 at VDD while the switch is on, so XM10 sees at most VIN
       across it. ``bootstrap`` steps its input up to VDD, and the project row ``switch_stress`` holds the worst
       terminal pair of every device at 1.5 V at every corner.
     - In CI the worst terminal pair was 1.453 V, at ff_cold (schematic). The crossings gave at most 1.487 V,
       at ff_cold_wcs.
   * - 16
     - Stage 7's dummy load was a whole MDAC, whose amplifier worked into nothing every period, about 9 % of the
       converter's power.
     - minor
     - The dummy is a bare ``mdac_sc``, the switches and capacitors of a stage input without the amplifier, its
       outputs tied to VCM.
     - The converter drew 4.06 mW at tt in CI, against 3.43 mW for the first cut with its whole-MDAC dummy,
       because the gain boosters and the wider input pair added more than the dummy's amplifier saved. Stage 7's
       phase margin with the new load was 82.4° at ss_cold in CI.
   * - 17
     - The comparators of a stage take their references from ``refgen``'s taps, which have no decoupling. Each
       decision kicks the taps, so the thresholds sit 7 to 9 mV inside ±Vr/4 for the odd stages and 12 to 14 mV
       inside for the even stages, which are clocked half a period later.
     - minor
     - None in the circuit: redundancy covers a threshold error up to Vr/4. The model finds the thresholds of
       every seed with the comparators clocked in two groups as in the converter, so it carries the shift, and
       ``threshold_spread_mv`` prints the worst distance from ±Vr/4 in each run.
     - In CI the mean thresholds over 400 seeds were +90.9, -92.9, +86.5 and -87.6 mV for stages 1 and 2. The
       worst distance from ±Vr/4 was 28 mV, which was also the reach of the search then, so the search now
       reaches ±42 mV; after the change ``signoff sim`` over 16 seeds gave at most 30 mV. With 4 sigma of offset
       (17 mV) and the worst sampling error of the stage-1 threshold run (9.2 mV), the shift of at most 14 mV keeps
       the total (40 mV) inside Vr/8.
   * - 18
     - The documents gave a one-stage start-up as the converter's, a fit error of code-centred samples without
       saying so, and a front end that can't reverse a code.
     - minor
     - Each statement narrowed to what its run shows.
     - None: documents only.
   * - 19
     - ``booster_n``: the input pair's IN gate bar sat 0.215 µm above the Metal1 plates that short the mirror's
       dummies, over a 1.6 µm run on which both are wider than 0.3 µm, against 0.22 µm in M1.e. The kit's KLayout
       deck, which the sign-off's DRC runs, reports no such space between two wide lines.
     - minor
     - The pair's row sits 0.02 µm higher, 0.235 µm from the plates.
     - A KLayout separation check of M1.e and Mn.e with shielding off, run once outside the repository on the
       seven drawn leaves of commit 1e7dbaa, found no space under its limit on Metal1 to Metal5; the same check
       had found only these two places before the move. CI of commit 634d4b1 passed DRC and LVS on every leaf.
