Design review
=============

The plan was reviewed twice, by reading it against the specification and working
concrete cases through it by hand. The first review found seven faults, the second three more. Each entry below
gives the failing case, how bad it is, what was changed, and the test or run that now covers it, with what that
run showed. Figures come from the schematic unless an entry says otherwise, and each names its run.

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
       and −Vr/2, 0, +Vr/2 of the code) and runs at ss_cold and ss_hot in 20 seeds. ``comp_speed`` prints the
       decision delay for 1 mV overdrive. At tt and ss_cold (``signoff sim``, no mismatch) the back end gave codes 0 to 3 with no reversal, and its worst transition sat 1.3 mV from ideal. In CI's 20 seeds at each of ss_cold and ss_hot there was no reversal and no missing code, and the worst transition error was 22.1 mV against the Vr/8 budget. The comparator decides a 1 mV overdrive in 0.34 ns at tt but 0.62 ns at ss_cold, past the 0.5 ns non-overlap budget; that budget is listed as unmet in ``signoff/pending``.
   * - 2
     - Comparators latched 0.2 to 0.5 ns after PH1 fell, up to 1.4 ns after the MDAC sample. At a full-scale
       9 MHz input that is up to 32 mV of threshold error, which with 4 sigma of offset overflowed the Vr/8
       budget.
     - breaks a budget
     - Comparators are clocked 0.1 to 0.2 ns after PH1E/PH2E fall (LAT1, LAT2 in ``clkgen``).
     - ``clk_timing`` prints non-overlap, early-phase lead and comparator clock delay. At tt the run gave 0.85 ns of non-overlap, a 0.43 ns lead and a 0.17 ns comparator clock delay; at ss_cold 1.26 ns, 0.46 ns and 0.12 ns (``signoff sim``). Design runs at ss_hot and ff_cold gave 0.59 to 1.31 ns, 0.31 to 0.58 ns and 0.11 to 0.19 ns, inside every window.
       The stage-1 threshold run with a 9 MHz input is not built yet (listed in ``signoff/pending``).
   * - 3
     - A gain of at most 2 does not stop a reversal. With Cs/Cf = 1.003 and f = 0.9978 the gain is 1.9986 but
       the DAC step is 1.0008·Vr.
     - breaks rows
     - Cs is drawn 0.25 % (stage 1) and 0.45 % (stages 2 to 7) below Cf, and the OTA aims at 63 dB.
     - ``stage_gain`` prints ``dac_step_max`` beside ``gain_max``. The project rows ``dac_step`` (every corner)
       and ``dac_step_mc`` (20 seeds at ss_cold and ss_hot) hold it at most 0.999. Without mismatch ``dac_step_max`` is 0.9954 at tt and at ss_cold, and ``gain_max`` 1.9908 and 1.9932 (``signoff sim``). In CI's 20 seeds at 1.08 V slow the worst were 0.9966 and 1.9942, both at ss_cold.
   * - 4
     - The 200-seed model rows with a block bench per seed, and the whole converter at ss_cold, both near the
       CI time limit.
     - breaks CI
     - One characterisation deck a sample for the model, and ``minutes = 60`` on ``adc_ramp`` with the
       common-mode loops started settled.
     - In the CI run the whole-converter deck took 28 to 33 minutes a corner (ff_cold the longest), over the plan's 25-minute budget but inside ``minutes = 60``, and the whole of ``.ci/run`` took 34.5 minutes on 8 cores in a first run (which failed on ``startup`` at ss_cold) and 42 minutes in the last clean-clone run, which passed. The model, and with it the 200-seed rows, is not built yet.
   * - 5
     - Minimum-length transmission gates passing 0.55 to 0.6 V at ss_cold and 1.08 V are nearly off, which puts
       a pole near stage 7's crossover.
     - breaks a row
     - Every mid-rail signal switch is long-channel or bootstrapped.
     - ``switch_ron`` at ss_cold across 0.35 to 0.85 V, and ``loops`` at every corner. At ss_cold the stage-input gate reaches 782 Ω and the Cf switch 1.57 kΩ, which puts its pole near 1 GHz against a 90 MHz crossover; stage 7's loop keeps 86.8° (``signoff sim``).
   * - 6
     - A bootstrap charged through an NMOS whose gate is lifted to 2VDD − Vt stops near 0.9 V at ss_cold.
     - degrades margin
     - One boost capacitor, recharged through a PMOS gated by the boosted node, with its n-well on the top plate.
     - ``bootstrap`` prints the boost voltage and the on-resistance across the input range. At ss_cold the boost capacitor holds 1.08 V, the full supply, and the switch stays under 132 Ω from 0.4 to 0.8 V (``signoff sim``).
   * - 7
     - The stress budget "1.5 V across any two terminals" fails by construction on a bootstrapped gate.
     - wrong budget
     - Stress is stated as \|VGS\|, \|VGD\| and \|VDS\| at most 1.5 V, boosted nodes up to VIN + VDD above the
       substrate.
     - ``bootstrap`` at ff_cold with an input 10 % beyond full scale prints ``vstress_max_v``. A design run at ff_cold gave 1.468 V, under 1.5 V.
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
     - ``tests/cases/backend_stuck_b8.txt`` gives one missing code and a 100 mV transition error. The back-end runs above printed ``missing_codes`` = 0.
   * - 10
     - One ``mdac`` cell serves stages 2 to 7, but the plan gave stage 7 Cs = Cf. Once stage 7's layout stands
       for the cell, stages 2 to 6 would lose their 0.45 % margin and can exceed a gain of 2.
     - breaks a row after layout
     - Stage 7 uses the same reduced Cs as stages 2 to 6, so one schematic and one layout serve all six. Its DAC
       step can't reverse the code either way.
     - ``cells/mdac.spice`` has Cs 0.45 % below Cf, and the same cell is simulated in ``stage_gain`` (as
       stages 2 to 6) and in ``mdac7_settle`` and ``loops`` (as stage 7).
