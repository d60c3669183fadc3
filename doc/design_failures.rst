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
