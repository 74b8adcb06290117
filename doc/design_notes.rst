Design notes
============

Each entry records a failure met during design, its cause and the fix.

d_cosim holds its outputs at zero in DC, AC and noise analyses
--------------------------------------------------------------

With ``man`` high and ``man_code`` set to 10110, an operating point of
``sar_cal`` in ``d_cosim`` gave zero on every output, including ``zero`` and
``half``, which are high in manual mode. The AC and noise analyses that follow
start from that operating point, so they saw code 0 instead of the manual code.

Cause: ``d_cosim`` only passes the inputs to the Verilated model at time zero.
It calls the model's evaluation only in transient steps after time zero, and
its outputs keep their initial ZERO state until then.

Fix: the frozen-code runs replace the model card ``sar_cal_logic`` with an
XSPICE ``d_genlut`` whose table is the sequencer's output for every input
vector with the sequencer in its reset state. The table is printed by
``rtl/sar_cal_table.sv`` from ``rtl/sar_cal.sv`` itself, so manual mode is the
RTL's own. ``d_genlut`` evaluates at DC. The instance line and every
subcircuit stay in the same order, and XSPICE instances draw no mismatch, so
both runs see the same mismatch sample. The trimmed testbench prints the bias
voltages of both runs and fails when they differ by more than 0.3 mV.

Reference start-up slowed by the mirror load
--------------------------------------------

With the nbias diode and about 30 pF of mirror gates inside the beta
multiplier's loop, the start time was 3.0 us at tt. The slow part came after
the start-up kick had ended, because the loop then charged the load at its own
small current. The load now sits in output branches outside the loop, and the
start-up detector watches the nbias output, so the kick holds until the load
is nearly charged (0.52 us at tt).

A kick into the core node only tied nbias and pbias together at about 6 uA.
The start-up device now pulls the PMOS diode to vss instead.

Start-up measure that passed a dead reference
---------------------------------------------

The first bias testbench took its expected current from a separate instance.
Under mismatch that instance read 11.3 uA against 8.6 uA in the one under
test, and a start time was still printed during the overshoot. With a broken
output branch the expected current was near zero, so ``start_us`` read 0 and
passed. The expected current now comes from the same instance at DC with the
supply held at its final value, and no start time is printed unless that
current lies between 4 and 25 uA.

Reference current spread
------------------------

Core devices of 4/1 gave 9 % sigma on the reference current. Moving the core
to 8/4 NMOS and 16/4 PMOS brought it to 4.3 % over 20 samples. A pfet of
0.42/20 has no valid bin in the ss model ("Pclm negative"), so the start-up
pull-up uses L = 10 um.

Loop gain read through series injection
---------------------------------------

Voltage injection in series with the mirror gate reported a flat loop gain of
0.56 at high frequency, because the diode's impedance is not small against the
gate's. The phase margin is now taken with a large-L, large-C break at the
mirror gate, loaded by a copy of the gate that the break removes.

Deep-n-well diode stops every transient
---------------------------------------

The kit's p-well to deep-n-well diode scales its series conductance with area,
to about 4e10 S at the real well area, so every transient stopped with
"timestep too small". It also moved the operating point by about 13 uA. Each
load's well diode now has an area of 1e-6 and a perimeter raised to give the
estimated junction capacitance (25 fF for a main-stage load and 14 fF for a
replica load at 0.8 V reverse bias).

Replica tails in triode at the ladder's common mode
---------------------------------------------------

With the replica's input CM at vcm (0.78 V), its tail sinks had 137 mV at tt
and 71 mV at slow_cold, and the replica's step gain read 0.4 dB (tt) to 1.5 dB
(slow_cold) per stage above stage 2's, so calibration would have set the chain
that much low. Longer tail sinks (L = 2 and 3 um) made slow_cold worse. The
replica taps now sit near the top of the string, so the replica's input CM is
0.835 V, and vcm stays at 0.78 V for the comparator because the sampling
capacitors separate the two common modes. The remaining difference (0.35 dB at
tt) is folded into the ladder ratio.

Pair VGS and tail headroom at slow_cold
---------------------------------------

The lvt threshold is about 0.6 V at ss and -40 C, so the pair's VGS of at most
0.60 V in the headroom table cannot be met. Wider and longer pairs gained only
15 to 30 mV. Some load overdrive was given up to keep the tail VDS of stage 2
near 0.14 V at slow_cold, which is still below the specification's 150 mV. This
stays open (``tail_headroom`` at slow_cold).

Trim span
---------

A square-law load with a linear binary DAC cannot span -30 % to +30 %: with
the top at +30 % the bottom only reaches about -17 %. The present sizing spans
-17 % to +39 % at tt, and the corners calibrate to codes 13 to 21, inside the
4 to 26 window.

Comparator kickback and offset
------------------------------

A single-tail StrongARM with pair A on xp/xn and pair B on refp/refn kicked xp
down by about 150 mV and refp by about 50 mV at the strobe, because the two
sides see different capacitance and source resistance. The steered pairs read
this as more than 100 mV of offset. Dynamic pairs with current-limited tails
gave 6 to 17 mV of systematic offset and 10 to 15 ns decisions. A
resistor-loaded preamplifier driving a StrongARM lost its gain to latch
kickback (1.33 mV sigma).

The comparator now pairs its inputs by level (inap with inbp on one tail,
inan with inbn on the other), keeps the input devices on, and lets their
currents discharge two precharged nodes that release a latch. With the
cascode gates at vdd the gain at release fell to 1.4 and sigma was 2.46 mV, so
the cascodes are biased near 1.45 V. The set-reset latch gates, driven
directly from the latch, gave 3.6 mV of hysteresis and now sit behind
inverters. Offset sigma is 0.88 mV over 30 samples at tt.

Charge division at the comparator
---------------------------------

With 1 pF sampling capacitors the division C/(C + Cp) was 0.80 to 0.84 over
the MIM corners, because the comparator pair adds about 214 fF on each of xp
and xn. Two 22 um by 22 um units per side (about 2 pF) give 0.89 to 0.91. The
nominal 0.90 is folded into the ladder ratio. Standard-threshold reset switches
barely conducted at 0.78 V at slow_cold and left 1 mV of the previous step
after one cycle, so the switches are lvt devices.

Ladder ratio correction
-----------------------

The calibration sets the replica's step gain, times the division, equal to the
ladder's threshold-to-step ratio. At tt the replica's step gain is 0.35 dB above
the main stages' per-stage gain at 100 MHz at the same code (0.18 dB of it from
the input CM difference, the rest from the load's large-signal gain and the
replica's lighter load), and the division is 0.902. For 7.0 dB per stage the
ratio is 0.902 x 10^(7.35/20) = 2.10, which ``spice/cal_ladder.py --ratio 2.10``
types into the string. The first integration, with the uncorrected 2.24,
found code 20 and a 15.2 dB chain at tt.

Link testbench over its time budget
-----------------------------------

The first whole-circuit link run took 206 s at tt, against 150 s. Its
``tran 20p 3.67u`` let ngspice cap the internal step at the 20 ps print step
for the whole run, so the 2 us of waiting before reset cost as many steps as
the eye. The run now gives the step limit explicitly (0.5 ns) and lets the
truncation error control refine the edges. The supply ramp is 0.2 us and
reset rises 2 us after it, so the link run takes about 15 s and a trimmed run
about 18 s at one thread. With a 0.1 ns step limit the eye reads the same
14.19 dB at tt.
