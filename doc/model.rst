Real-number model
=================

``model/kremono_model.sv`` stands in for the analog macro in the chip's simulations. It has the ports of
``kremono`` with real inputs, plus ``rst_n``, and it drives ``rtl/kremono_correct.sv`` unchanged, so its ``code``
and ``valid`` are the logic's own. A record that is too long for the transistors, such as a dense ramp or an
8192-sample spectrum, runs through it in about a second.

Equations
---------

Stage i samples its input Vi at the end of its sampling phase (CLK falling for odd stages, rising for even ones),
decides with its own two thresholds, and holds for the next stage

    Vo = f(i) · [(1 + c(i)) · Vi − c(i) · (D − 1) · Vr] · (1 − e(i)),

where D = BH + BL, BH = (Vi > th_high(i)) and BL = (Vi > th_low(i)). Stage 1 samples
Vi + a2 · Vi² + a3 · Vi³ + n, where the polynomial carries the bootstrapped switch's harmonics and n is a seeded
Gaussian draw of the input-referred noise. The extra comparator gives B8 = (Vo(7) > th_extra). The raw bits
appear 0.3 ns after their sampling edge and return to zero 0.5 ns after the next opposite edge, which is how the
comparators hold them in the converter.

Parameters
----------

Every parameter comes from transistor simulations of the blocks at the same corner and the same mismatch sample,
with the drawn leaves extracted. ``scripts/characterise.py`` runs the decks below after the corner's
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so each signoff sample brings its own mismatch. Nothing is cached.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Parameter
     - Deck and run
     - How it is read
   * - c(1), f(1)
     - ``model_stages.sp`` with ``model_gain.ctl``: stage 1 held in amplification, its loop closed at DC by a
       1e12 H inductor, two points of one AC run at 1 kHz
     - The DAC gain is −c/(1 + Ctotal/(Cf·A)). With the outputs shorted, the summing nodes take Cs/Ctotal of the
       references. Both together give c and f exactly, and the amplifier's gain A and input capacitance.
   * - c(2..7), f(2..7)
     - the same deck and run: the networks of stages 2 to 7 alone, summing nodes and outputs held by sources,
       three of its points
     - c is the summing-node charge with the references driven over the one with the outputs driven. f uses
       beta = Cf/(network + amplifier input) and stage 1's A.
   * - th_high, th_low, th_extra
     - ``model_thresholds.sp``: the fifteen comparators on ``refgen`` with the dummy, odd stages on LAT1 and even
       stages on LAT2 23.5 ns later
     - a joint successive approximation over three passes (24, 12 and 6 mV), the inputs altered in place between
       passes
   * - e(1), e(2..7)
     - ``model_settling.sp``: stage 1 and a stage 2 to 7 MDAC step from reset to +Vr into the next stage's input
     - 1 − V(23.2 ns)/V(38 ns), at the instant the next stage stops sampling
   * - a2, a3
     - ``model_switch.sp``: both bootstrapped switches sample a full-scale sine at 8.75 MHz, 16 samples
     - from the second and third harmonics of the samples (model_fft only)
   * - noise_rms
     - ``model_stages.sp`` and ``model_noise_stage2.sp`` with ``model_noise.ctl``: ``.noise`` at the outputs of
       stage 1 and of stage 2, each in closed loop in its amplification phase
     - referred to the input through the stage gains, plus stage 1's sampled kT/C. This is an estimate, since
       ngspice has no periodic noise analysis (model_fft only). Until commit 3648447 stage 2's noise was read at
       its network's held outputs, so it was always zero; with it, the model's SNDR fell by about 0.09 dB (49.07 dB
       at tt and 49.02 dB at ss_hot, ``model_fft`` in CI of commit 2df9c74, parameters from extracted leaves)

The linearity and agreement benches leave out the switch and the noise. A ramp that changes by 1/16 LSB a sample
meets no tracking error, and a noisy histogram would fill a missing code.

The AC run of ``model_gain.ctl`` finds its operating point once and stops after each of its four points, 1 mHz
apart, so that the circuit can change before it resumes. The drives change through the gains of controlled sources,
because ngspice reads an altered AC magnitude only when an analysis starts. The threshold and settling decks start
their operating points with gmin stepping (``noopiter``), and the settling deck starts 1 ns before its servo lets
go, since the operating point is already the sampling phase at rest.

A ``model_lin`` run at ss_cold, sample 1, takes 6 to 8 s on our shared eight-core machine: about 1.0 s for the
stages deck, 2.7 s for the thresholds, 2.3 s for the settling and 0.7 s for Python, Icarus and the model
(``scripts/model_bench.py model_lin`` on that sample's signoff header and cells, with the drawn leaves extracted and
``mdac1_sc``, ``refgen``, ``bootstrap`` and ``decap_vr`` from their schematics). About 3 s of it is ngspice reading
the kit's mismatch models for every transistor. One circuit for all three decks would not save it, since that time
grows faster than the number of transistors, and every analysis would then evaluate every transistor. It would
also give each sample other mismatch draws.

Three approximations are known. The fit for stages 2 to 7 leaves out the amplifier's own input-to-output
coupling, which puts their DAC step about 3.6e-4 above the transistor bench's (0.99416 against 0.99380 at
ss_cold, ``model_lin`` and ``stage_gain`` by ``signoff sim``, extracted), or 0.01 LSB of DNL at stage 2. The
thresholds are found to 6 mV, far inside the redundancy of Vr/4. The harmonics apply as a memoryless polynomial,
which is right for the 9 MHz tone that measured them.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Bench
     - What it runs
     - Figures
   * - ``model_lin``
     - stages, thresholds and settling decks, then a ramp from 8 LSB below to 8 LSB above full scale in 1/16 LSB
       steps, noise off; 200 seeds at ss_cold and ss_hot
     - ``dnl_max_lsb``, ``inl_max_lsb`` (end-point fit), ``missing_codes``, ``reversals``
   * - ``model_fft``
     - every deck, then 8192 samples of a 9.0015 MHz tone (3687 periods) at −0.5 dBFS, noise on, no window;
       every corner
     - ``sndr_db``, ``sfdr_db``
   * - ``agreement``
     - the whole converter's 64-sample ramp of ``adc_ramp`` on transistors, run as four decks of sixteen
       consecutive samples side by side, each with the deck's own start, then the model on the inputs that the
       transistors sampled; tt
     - ``max_diff_lsb``
   * - ``logic``
     - ``benches/logic_bench.sv`` and ``benches/logic_reset.sv`` in Icarus
     - ``failures``, ``unknown_after_reset``

Every command exits non-zero when a deck fails, a figure is missing or garbled, or a comparator stays undecided.
The measurements (``scripts/converter_figures.py``) and the fits (``scripts/characterise.py``) have their known
answers in ``tests/test_model_figures.py``.

Logic bench
-----------

The logic bench drives the model with rising and falling ramps across and beyond full scale in 1/8 LSB steps and
with 4000 seeded random inputs, using the parameters in ``tests/cases/logic_model.params`` with the noise on, so
that decisions near the thresholds are exercised. It reads each stage's bits in the middle of the half period in
which the comparators hold them, adds up the digits of each sample itself, and requires that sample's code, with
valid high, just after each edge of the fifth period after the sample. The reset test asserts rst_n twice with
the clock running, once at start-up and once mid-conversion, and checks every bit of code and valid for X and Z
one nanosecond after every clock edge. Valid rises one period after the first whole sample following reset,
which the bench allows for that one sample.
