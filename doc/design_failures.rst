Design failures
===============

Each failure met while bringing up the first-cut transistors, with its cause and the fix. Runs are schematic
runs in ngspice unless a note says otherwise.

Converter benches had no operating point
----------------------------------------
The first ``backend`` run at tt stopped with "Transient op failed, timestep too small". In the operating point
stage 7 sits in its amplification phase, where the summing nodes and the CMFB gate of each OTA connect only to
capacitors, so the DC solution is undefined and the OTA outputs run to a rail. The converter benches now start
with the common-mode loops settled: for the first 20 ns a 1 mS servo holds each CMFB gate at VBN plus the output
common-mode error, and then carries no current. The block benches do the same, and ``stage_gain`` also puts
stage 2's floating summing nodes near VCMI with ``.ic``. ``startup`` has no servo, because it starts from a
supply at 0 V and shows the loops settling on their own.

Whole-converter runs too slow for CI
------------------------------------
A 300 ns slice of ``backend`` took 97 s. ngspice's own accounting put 83 s of it in device evaluation, with
3,103 time points. Two causes were found. The code bits came out of the logic through ``dac_bridge`` elements
with 10 ps edges, and every change forced a burst of small steps: without the logic the same slice needed 1,429
points. And ``reltol=1e-4`` doubled the points against ``reltol=1e-3`` (6,733 against 3,103). The bridges now
have 1 ns edges, since they only carry the code out to be read mid-period, and the long converter decks set
``reltol=1e-3``. The block benches keep ``1e-4``, where ``mdac7_settle`` needs its resolution. ``backend`` also
takes its phases from the bench rather than from ``clkgen``, which halves its devices. ``adc_ramp`` keeps
``clkgen``, so the real phases and the capture of B8 are tested there.

VCMI moved with the stage inputs
--------------------------------
With VCMI taken from a high-impedance divider, the charge dumped by the top-plate switches of seven stages moved it
by up to 80 mV. VCMI is now 22 µA into a 15 kΩ rppd with 2.4 pF of cap_cmim on the node.

Booster reference taken from VCMI
---------------------------------
Tapping the gain boosters' fold-node target off VCMI coupled the stage inputs into every cascode. VBCN now has its
own 11 µA mirror into 20 kΩ.

Comparator threshold moved with the common mode
-----------------------------------------------
With one tail shared by the signal and reference pairs, a 10 mV common-mode difference between them moved the
threshold by 8.3 mV. Each pair now has its own tail, which leaves 2.6 mV.

First ramp sample wrong at ss_cold
----------------------------------
With every source rising from 0 V and six periods at mid-scale before the ramp, ``adc_ramp`` at ss_cold gave
code 5 for the first sample, which should be 2, and every other code right (fit error 2.8 LSB). The first sample
is also the largest step, from mid-scale to 3 LSB above the bottom of the range, taken while VCMI (2.4 pF on
15 kΩ) and the OTA bias were still within 1 % rather than 0.1 % of their final values: ``startup`` puts them within
1 % about 0.25 µs after the supply. Ten periods at mid-scale (500 ns) fixed it: the same run then gave every one
of the 64 codes exactly, at tt, ss_cold and ss_hot.

Start-up stopped at ss_cold with trapezoidal integration
--------------------------------------------------------
The first CI run gave ``startup`` no value at ss_cold: ngspice stopped on "Timestep too small" at 433 ns, on the
supply node, while VDD was still ramping. That deck had taken the converter decks' options (trapezoidal
integration, ``reltol=2e-3``). It now runs with gear integration and ``reltol=1e-3``, and at the four corners
(``signoff sim``) it settles within 0.25 to 0.30 µs of VDD reaching 90 %.

Amplifier gain collapsed at a full-scale residue
------------------------------------------------
The first-cut OTA gave 59 to 60 dB at its operating point at the slow corners, and far less at the edge of its
swing: with the outputs held at a full-scale residue (±0.2 V each side around 0.6 V) it fell to 48.8 dB at ss_hot
and 52.8 dB at ss_cold (an open-loop DC servo deck at 1.08 V, schematic). At the top of the swing only 0.28 V is
left for the two PMOS devices, and the unboosted PMOS cascode sat 75 mV into triode; at the bottom the NMOS
booster's input pair was on the edge of triode. Widening and lengthening devices alone reached 57 to 61 dB. Both
cascodes are now gain-boosted, the PMOS booster being an NMOS-input stage with a source follower that shifts its
output down to the cascode gate, the sinks are 2 µm long, and the NMOS cascodes are wide for a low gate-source
voltage. ``loops`` now prints the gain with the outputs held at ±Vr, and the project row ``ota_gain_fs`` holds it at
63 dB or more at every corner.

PMOS booster regulated 120 mV off its reference
-----------------------------------------------
With a 4 µm-wide PMOS mirror, the booster's reference-side input device sat with 0.1 V across it at ss_hot, in
triode, and the source node of the PMOS cascode settled 120 mV below its reference. The pair is now narrow and long
(strong inversion, high gate-source voltage) and the mirror wide (weak inversion, low source-gate voltage), so the
reference side keeps 0.27 V.

NMOS booster loop with 38 degrees of margin
-------------------------------------------
A 3 µm-long NMOS mirror raised the booster's gain, but its gate capacitance put a pole near 70 MHz inside the
booster loop, which then had 38° of margin at ss_hot. The mirror is 1.5 µm long and the booster output carries a
9 µm MIM, which sets the crossover near 80 MHz with at least 64° at every corner.

Latch clock 0.42 ns behind its early phase
------------------------------------------
With every real load (eight comparators on each latch line, about 1.6 pF), the first-cut latch clocks rose 0.40 to
0.43 ns after the early phases fell at ss_cold, and only 64 ps before the phase of the driving stage fell
(``clk_timing`` run inside the whole converter). A gate chain alone can't hold a 0.1 to 0.2 ns window from ff_cold
to ss_hot, since its delay changes by more than two to one. Each latch clock now follows its early phase through
a small rppd resistor into the gates of four inv_16 drivers: the RC part tracks the passives, and the window held
from 0.118 to 0.185 ns at the four corners and the three crossings. The feedback delays of the non-overlap core
gained two buffers, which keeps the non-overlap at 0.58 ns or more at ff_cold.

Clock edges moved with the simulator's step
-------------------------------------------
The clock deck first ran with a 0.1 ns step cap, and its windows came out up to 30 ps off against a 20 ps cap, which
is a tenth of the latch-delay window. It keeps the 20 ps cap and stops after three periods, about seven minutes
a corner in CI.

On-resistance sweep slowed by whole MDACs
-----------------------------------------
``switch_ron`` swept two whole MDACs. With the amplifier extracted, every point of the DC sweep needed gmin
stepping, and one corner ran for minutes instead of seconds. The deck now holds the switched-capacitor network
alone, whose switches are all it measures.

Stage 1 settled to 0.073 % at ss_hot after extraction
-----------------------------------------------------
With the gain-boosted amplifier and its layout, stage 1's loop crossed over at 56 MHz at ss_hot and settled to
0.073 % in 20 ns against the plan's 0.05 %. The input pair grew from 40 µm to 64 µm, which raised the crossover by
about 11 % and the settling to 0.029 % on the schematic. ``mdac1_settle`` now measures it in every run.

Comparator offset from its own layout
-------------------------------------
The first drawn comparator had 9 mV of offset with no mismatch: one drain track ran beside the input gates and
coupled 0.93 fF into one side against 0.34 fF into the other. The drains now sit in the middle of each unit with a
tail track on either side, and the two sides differ by less than 0.1 fF.

Summing nodes coupled through their straps
------------------------------------------
The first drawn switched-capacitor network ran its two summing-node straps 0.4 µm apart, which coupled them by
12.3 fF and loaded each node twice over. They run 1.4 µm apart, with 5.2 fF between them.

Whole converter four times slower after extraction
--------------------------------------------------
The first extracted run of the whole converter simulated about 230 ns in seven minutes, on course for about two
hours a corner. ngspice's accounting over the first 200 ns put 80 % of the time in device evaluation, and the
extracted netlists held one device per drawn finger: 228 transistors in the amplifier core where the schematic has
15, about 3,400 in the converter against 750. The Makefile now merges parallel fingers into one multiplied
device (``tools/merge_fingers.py``); the first 200 ns then took 110 s, against 133 s on the schematic and 124 s
for the first cut, and ``adc_ramp`` took 37 CPU-minutes at tt.

Clock windows moved with the extracted loads
--------------------------------------------
Tuned on the schematic loads, the clock generator met every window there, but with the drawn leaves extracted the
latch clock rose 0.192 ns after its early phase at ss_cold and the lead of the early phase reached 0.84 ns at
ss_hot (``clk_timing``, ``signoff sim``). The latch resistor went from 1.1 µm to 1.0 µm and the short-channel
early-phase delay got its third buffer back, which gave 0.117 to 0.186 ns and a lead of at most 0.75 ns at the
four corners and the three crossings on the extracted loads, measured in the fourth period. Since the deck stops
after three periods and measures the third, the lead reaches 0.810 ns at ss_hot (CI of commit 634d4b1), just over
the plan's 0.8 ns, and the other windows moved by less than 10 ps.

Whole converter stopped at 6 ns at ss_cold
------------------------------------------
With the bias generator drawn and extracted, the whole-converter ramp at ss_cold stopped 6.2 ns into the supply
ramp on a collapsed time step, and the clean-clone CI run failed on ``function`` at that corner. The deck ran
trapezoidal integration with a current tolerance of 1e-10 A. With the default 1e-12 A the first 300 ns at ss_cold
ran through and took 170 s of CPU time, against 242 s with gear integration at the looser tolerance, so the deck
keeps trapezoidal integration and the default current tolerance.

Switch bench stopped at tt with the input at the supply
-------------------------------------------------------
``bootstrap`` was run only at ff_cold for its stress figure until the project row ``switch_stress`` put it at
every corner. At tt it then stopped 1.05 µs into the run, with the input held at the supply, on a collapsed time
step. Neither a larger Newton iteration count nor a higher gmin helped. With the step capped at 0.1 ns instead of
0.2 ns it ran through in 47 s of CPU time (schematic, a copy of the ``signoff sim`` run).

First ramp sample off by a code at ss_cold
------------------------------------------
Once the ramp ran through at ss_cold, its first sample came out as code 3 instead of 2 and the fit error was 0.94
LSB, while the other 63 codes and every code at tt, ss_hot and ff_cold were exact (``signoff sim`` and CI,
extracted). Stage 1 had settled 6.1 mV short on that sample, with its output common mode at 0.78 V instead of 0.6
V. The bias lines were still rising: each carries the gates of seven amplifiers, roughly 40 pF on VBP and 55 pF on
VBN by gate area, charged from the 20 µA input, and at ss_cold VBN reached its final level only about 0.75 µs after
the supply. After release of the start-up servo at 150 ns the common-mode loops had driven every output to the
supply and were still pulling them back when the ramp began at 0.48 µs. The ramp now starts after sixteen periods
at mid-scale. ``startup`` had loaded the bias lines with stage 7's amplifier alone and reported 0.25 µs at ss_cold.
It now carries the gates of the other six amplifiers as MOS capacitors and reports 0.65 µs there, and 0.80 µs at
ss_hot (CI).

Threshold search read before the comparators decided
----------------------------------------------------
The first threshold deck read the fifteen comparators 1 ns after their clock edge. At ss_cold a comparator whose
input lies within a millivolt of its trip point takes longer than that to regenerate, so later passes of the
search found both outputs low and stopped as undecided. The deck now reads each group 3.5 ns after its edge, and
a pass that still finds a comparator undecided fails the run.

Reference lines kicked by every comparator at once
--------------------------------------------------
With all fifteen comparators clocked together, the stage thresholds came out at about +-75 mV instead of +-100 mV
(one mismatch sample at ss_cold, extracted comparator, the deck run by hand). The taps VTP and VTN of ``refgen`` have no decoupling, and a
decision kicks them through the reference pairs. In the converter the odd stages decide on LAT1 and the even
stages on LAT2, half a period apart, so each tap takes the kick of eight comparators and recovers in between. The
deck now clocks the two groups 23.5 ns apart, and gives the taps the wiring capacitance of the seven stages. The
thresholds then sit at +-90 mV (odd stages) and +-86 mV (even stages) at tt with no mismatch (``model_fft`` by
``signoff sim``, extracted comparator). That shift of 10 to 14 mV is real in the converter too. With 4 sigma of
offset (17 mV) and the worst sampling error of the stage-1 threshold run (9.2 mV) the total stays inside the
Vr/8 = 50 mV of the plan, and redundancy covers up to Vr/4.

Floating summing nodes in the AC run
------------------------------------
An operating point of an MDAC held in amplification has floating summing nodes and no DC feedback, so the
amplifier's output sat at a rail and the AC run gave no gain. Each stage-1 output now reaches its summing node
through a 1e12 H inductor in series with a VCM - VCMI level shift. That closes the loop at DC and is open at the
1 kHz of the AC run. The networks of stages 2 to 7 are measured alone, with their summing nodes held by sources.

Stage 1's fit mixed two mismatch draws
--------------------------------------
A first fit took stage 1's capacitor ratio from a bare network and its loop gain from a separate closed-loop copy
of the stage. With mismatch the two copies have different capacitors, and the difference (about 6e-4 of c at one
sigma, from the plan's 4 sigma of 0.25 %) swamped the loop-gain term of 5e-4 (the AC run at ss_cold, extracted
amplifier) that the fit was after. Stage 1 now takes c and f from its closed-loop
copy alone: its DAC gain gives c*f, and a second AC run with the outputs shorted gives Cs over the whole
summing-node capacitance, amplifier input included.

Model bench never reset the logic
---------------------------------
The model's driver declared rst_n low and raised it at 1 ns. An initial value makes no edge, so the asynchronous
reset never acted, valid stayed unknown for the whole run, and a check written as ``if (!valid)`` passed on X.
The logic bench found it. The driver now pulls rst_n low after time zero and checks ``valid !== 1``. Valid then
rises one period after the first whole sample, so the driver feeds its first input twice.

Stage 2's noise never read
--------------------------
``model_noise.ctl`` read stage 2's output noise at the outputs of its network in ``model_stages.sp``, which ideal
sources hold, so ``noise_out_2`` was always zero and the model's input noise left out stage 2's amplifier. It was
found while timing the characterisation decks. Stage 2 now runs in closed loop in its amplification phase for the
noise run (``model_noise_stage2.sp``), and a zero noise figure from either stage fails the run. Stage 2's output
noise came out larger than stage 1's (583 against 392 µV rms at ss_hot), and SNDR fell by about 0.09 dB, to 49.02
dB at ss_hot (CI, commit 2df9c74).

CI over its time
----------------
With the model in, the clean-clone ``.ci/run`` took 105.8 minutes and 530 CPU-minutes on 8 cores (commit
5c1ccbe), against 60 minutes and 400. Signoff dispatches runs row by row in the order of the limits file, and the
model's agreement comes after the 400 runs of ``model_lin``, so its 44-minute whole-converter ramp started 59
minutes in and ran alone at the end. A study of the two long decks' options (reltol, chgtol, xtrtol, tmax, gear,
KLU, bypass; copies of the decks by hand at ss_cold, tt and ss_hot, with seeds) found none that kept every code
and every sampled input within 0.1 mV, because the time goes into device evaluation: the PSP model takes 72 % of
the back-end run. Capping the time step of ``comp_offset`` at 20 ps and of ``clk_timing`` at 50 ps saved about
20 CPU-minutes. A model sample was cut from 47 s to about 14 s by measuring the networks of stages 2 to 7 alone,
altering the comparators' inputs in place, three search passes and a looser tolerance where it moved nothing.
A model sample's time was measured with its decks run one at a time by hand at ss_hot.

The fix went into the decks' start and into the agreement. Most of the sixteen periods before the ramp waited for
the bias lines, so ``adc_ramp`` now servoes them and VCMI to an unloaded replica of the bias generator for 150 ns
and starts the ramp after eight periods. ``agreement`` runs the same deck as four segments of sixteen samples side
by side, which costs about 45 % more CPU time on its ramp (35.7 against 24.5 CPU-minutes at tt by ``signoff
sim``) and ended 11 minutes after its dispatch in CI, where a corner of ``adc_ramp`` took 23.5 to 26.5. The model's
stage deck finds one operating point for its four AC points. The next clean-clone run (commit 2df9c74) took 44.2
minutes and 309.7 CPU-minutes, with every code of the four ramps and of the agreement exact.

Power deck stopped in the clock generator
-----------------------------------------
``power_blocks``, the whole converter with each block on its own supply node, first ran with the trapezoidal
integration and tolerances of ``adc_ramp``. At tt it stopped 0.68 µs in on a collapsed time step at a node of
``clkgen`` (``make power``). With gear integration and ``reltol=1e-3``, as in ``clk_timing``, it ran through,
and its blocks added up to 4.04 mW against the 4.06 mW of ``adc_ramp`` in CI.

Booster pair too close to the mirror's dummy plates
---------------------------------------------------
In the first drawn ``booster_n`` the input pair's IN gate bar sat 0.215 µm above the Metal1 plates that short the
mirror's dummies, over a 1.6 µm run on which both are wider than 0.3 µm, where M1.e asks 0.22 µm. The kit's
KLayout deck does not report a space between two wide lines, so the sign-off's DRC passed it. The pair's row sits
0.02 µm higher, 0.235 µm from the plates.

Whole-converter ramp stopped at ff_cold as the clock crossed the bridge
-----------------------------------------------------------------------
With that ``booster_n`` row moved, ``adc_ramp`` at ff_cold stopped 3.0 µs in on a collapsed time step, with the
clock node just past the 0.6 V threshold of the bridge that carries it to the logic, and the clean-clone CI run
failed on ``function``. What collapses the step there was not found. A Newton limit of 100 stopped at the same
time, and gear integration at 525 ns. With the step capped at 0.5 ns instead of 1 ns the corner ran through in 20.6
minutes (``signoff sim``), so the deck keeps that cap.
