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
15 to 30 mV, and the first build left the replica's tail sinks at 114 mV at
slow_cold (stage testbench, code 16), against the specification's 150 mV.

Two changes close it. The replica taps now span the top two units of a string
of their own, vref and vref - 50 mV, so the replica's input CM is 0.875 V in
place of 0.835 V (+40 mV). Each side of every pair now sits in a p-well of its
own, tied to its source inside a deep n-well at vdd, which removes the pair's
body effect (+19 mV on the replica, +20 mV on stage 1). ``trimmed.tail_vds_mv``
reads 167.7 mV at slow_cold and 160.6 mV in the worst of 8 samples, on the
schematic (``signoff sim signoff/hunpeak.toml trimmed --corner
tt,slow_cold,fast_hot -j 6``). Pair fingers of 6, 6.5 and 7.5 um in place of
5 um were tried first. They gained 9 to 17 mV but cost 10 to 25 % of the
bandwidth at slow_cold and pulled the fixed-code gain at 85 C down by up to
0.5 dB, so they were not kept.

Trim span
---------

The DAC must take code 0 to at most 0.70 and code 31 to at least 1.30 of the
stage gain at the tt found code. The first build reached 0.817 and 1.375 at
tt (``trimmed.span_low`` and ``span_high``, found code 17, schematic), and the
present one 0.846 and 1.384 (found code 15, CI run of commit 3a73059,
extracted stages). The low end stays open. The stage gain varies as the load current to a power of
only 0.26 to 0.35, because the pair's output conductance and the moderate
inversion of the load dilute the load's gm. A linear binary DAC that takes the
load current from the found code to 2.6 times as much at code 0 must then put
the found code near 22 to 24 at tt, or starve the load before code 31, while
the found codes at every corner and sample must stay within 4 to 26. The first
three sizings were simulated code by code at tt, slow_cold and fast_hot, with
the core at DC, and the fourth in the trimmed testbench (scratch runs,
schematic):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - Result at tt
     - Why it was not kept
   * - DAC offset cell of 6 units in place of 1, degeneration 22 % higher
     - found code 15, code 0 at 0.83
     - the offset moved the found code down, not up
   * - load 8/0.5 in place of 14/0.5
     - 0.79 at a found code of 20 once re-centred, gain exponent 0.26
     - velocity saturation of the short load lowered the exponent further
   * - load 28/1 and an offset cell of 6 units
     - 0.72 at a found code of 20 and 0.68 at 22
     - 4.4 dB of peaking from the fourfold Cgs, and the bleed at 74 % of a
       side's current at the found code, which multiplies tail mismatch by 3.8
   * - pair channel of 0.25 um and of 0.35 um in place of 0.15 um, with the
       source-referred triode degeneration, to cut the pair's output
       conductance
     - 0.830 (0.25 um) and 0.789 at a found code of 18 (0.35 um)
     - at 0.35 um the THD read -29.6 dBc at slow_cold and the chain lost
       28 % of its bandwidth, and 0.25 um gained too little

The row stays in ``signoff/pending`` with its best figure. The high end is
met at tt (1.384) and reads 1.496 at slow_cold and 1.272 at fast_hot (nominal
samples, CI run of commit 3a73059), where it is not judged.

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

With the replica zeroed at its own output CM through coupling capacitors
(section Replica gain against its input CM), the replica at tt lost the CM
part and the step reaches its gates divided by 0.982. Its step gain from the
taps then read 0.21 dB below the former figure at code 16 (replica_cm and a
scratch deck, tt, schematic), so the ratio is now 2.10 x 10^(-0.21/20) = 2.05,
and ``spice/cal_ladder.py --ratio 2.05`` types it in. The search then finds
code 15 at tt, as before. The ratio was later lowered to 1.985 to centre the
calibrated gain (section Calibrated gain above the centre).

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

Gain at a fixed code rose with temperature
------------------------------------------

At a fixed code 16 the chain gain rose from 13.07 dB at -40 C to 14.70 dB at
85 C (tt), and by 1.5 to 1.7 dB at the other process corners, so a part
calibrated at one end of the range left the gain window at the other. The
reference current is not the cause. With the reference replaced by an ideal
current whose temperature coefficient was 0, +0.30, +0.45, +0.60 and
+0.90 %/K, the drift stayed between 1.6 and 2.8 dB, because the pair's
degenerated Gm and the load's gm follow the common current almost equally.
The cause is the degeneration resistor. 1/gm of the pair and of the load rise
by about 30 % from -40 C to 85 C, while the high-poly degeneration rises by
6 %, so the pair's Gm falls less than the load's gm and the gain rises. An
ideal degeneration resistor of +2.5e-3/K held the gain within 0.25 dB.

About half the degeneration is now four triode nfet units of 1.875/0.5 with
their gates at vdd, beside two high-poly units. Their resistance rises with
temperature about as 1/gm does. ``trimmed.drift_db`` (gain at 85 C less gain
at -40 C, at the found code) reads -0.02, -0.05 and +0.17 dB at tt,
slow_cold and fast_hot on the schematic, and gain_tempco holds -0.4 to 0.4 dB
over 8 samples per corner. The drift still depends on the code (+0.23 dB at
code 12 and -0.56 dB at code 24 at tt), because the load moves towards weak
inversion as the bleed grows.

Threshold pulled down by the reset charge
-----------------------------------------

Every trial code moves the replica's output CM, and the sampling capacitors
carried that step into vcm, which was a node of the threshold string. The
charge spread along the string, more towards refn (26 units above vss) than
refp (one unit below vref), so refp - refn sat 2 to 4 mV below 210 mV during
the search. The sampling nodes now reset to a divider of their own (seven
0.69 um high-poly units at 10 uA, with the 22 pF of vcm decoupling), and
refp - refn stays within 0.5 mV of its DC value.

Comparator kick shortened the replica step
------------------------------------------

The precharge at the end of each strobe kicks refp by about +5 mV. With the
replica taps on the threshold string, rn followed refp, so when the next
decision sampled the replica the step input was still recovering. It read
-48.2 mV at the sample and -49.6 mV at the step, and every decision saw a
step about 1.5 % short. The calibration set tt one code high (it found 19
where the replica's step gain at DC calls for 18). The replica taps now sit on
a string of their own (36 units at 20 uA, no decoupling), which nothing but
the replica gates loads.

Calibration decisions depended on the time step
-----------------------------------------------

With ``tran 1n`` and no step limit the calibration found code 17 at tt. With
a 0.5 ns or a 0.2 ns limit it found 18, the code that the replica's step gain
at DC calls for. The last decision had 1.9 mV of margin against a 210 mV
threshold. The calibration run now limits the step to 0.5 ns, which takes a
run from 6.3 s to 8.9 s. After this and the two fixes above, the found code at
tt, slow_cold and fast_hot is the one that the DC step gains call for, with
margins down to 0.1 %. Longer reset switches in the sampler (lvt 2/0.6 in
place of 2/0.15) were tried for leakage at fast_hot first and moved the code
there by one. They were not kept once the decisions matched the DC sweep.

Unknown code lines after a half-settled latch
---------------------------------------------

In one mismatch sample at fast_hot the operating point at -40 C left the
comparator's set-reset latch half way. The adc_bridge read cmp as unknown,
and the sequencer's table at rest then drove every code line unknown, which
the dac_bridge put out at vdd/2 and the kit buffers turned into code 31. The
gain at -40 C read 19.3 dB. The logic inputs now have a single threshold at
vdd/2, so a half-settled latch reads as a level, the frozen runs start from a
cleared latch, and trimmed reads the code that the sequencer drives at every
frozen operating point and fails when it is not the intended one.

Ladder settling at power-up
---------------------------

With vref rising together with vdd and rst_n at its stated minimum of 2 us
after vdd, the threshold string at 10 uA had settled to within 0.011 dB of its
ratio by the MSB decision at tt and 0.023 dB at slow_cold. At 20 uA it settles
to within 0.001 dB, and with the replica taps and the reset node on strings
of their own ``ladder.settle_db`` reads 0.0006 to 0.006 dB. vref now sources
about 50 uA (20 uA for each string and 10 uA for the reset divider).

In the whole circuit, ``power_up.ratio_shift_db`` compares the ratio at the
first decision with vref ramped and with vref held, in the same sample, and
reads at most 0.0024 dB over 8 samples at tt and slow_cold. One slow_cold
sample still found code 16 with the ramp against 15 held. Its MSB decision
sat 1.0 mV from the threshold and the two runs differed by 0.1 mV, so the code
moved at a boundary that any small difference can cross.

Temperature inside one run
--------------------------

``option temp=85`` between analyses in ``.control`` reproduced, to every
printed digit, the bias of a run whose header was written at 85 C, and going
back restored the first values exactly, so a temperature change keeps the
mismatch draw. trimmed moves the temperature this way for the far-temperature
gain and reads the bias back at the calibration temperature.

Rows with samples are judged at tt alone
----------------------------------------

A row with ``samples`` and no ``corners`` list is judged with mismatch at tt
only. The first 30-sample runs judged gain_drift, gain_tempco and found_code
at tt alone, so those rows now list all three corners.

Replica gain against its input CM
---------------------------------

replica_cm_shift compares the replica's step gain at its own input CM with the
same at stage 2's input CM. The first build read -0.19 to -0.32 dB with the
taps at 0.835 V. With the taps at 0.875 V and the pair in p-wells of its own
it read -0.17 to -0.44 dB, because stage 2's CM is 0.86 to 1.10 V over the
five corners and the output conductance of the tails and the pair moves the
load current, which the bleed multiplies. Tails of 448/2 in place of 224/1
halved it (-0.05 to -0.29 dB, scratch run) but doubled the tails' area and
the capacitance on the source nodes, so they were not kept.

The replica now takes the step through a coupling capacitor per side
(replica_input). While zero is high, each replica gate is switched to the
opposite output, so the replica sits in unity negative feedback and its gates
settle at its own output CM, which is stage 1's output CM at the same code and
so stage 2's input CM. The taps are shorted together at the same time, so the
gates are zeroed with no difference across the plates and the step still runs
from -50 mV to +50 mV about the zeroed point. The sampler tracks the replica
while step is low and opens when step rises, and the ladder's switches see
step through a delay gate, so the taps move only after the sampler has opened.
The capacitors of about 1.9 pF divide the step by 0.980 to 0.984 on the way to
the gates (``trimmed.coupling_division``), and the ladder ratio (2.05 then,
1.985 now) folds that division in. The auto-zero also takes out the replica's own offset.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Stage 2 input CM
     - Replica gates less stage 2
     - replica_cm_shift
     - Replica against stage 2, small signal
   * - tt
     - 1.040 V
     - -13.1 mV
     - +0.008 dB
     - -0.016 dB
   * - slow_cold
     - 0.954 V
     - +3.9 mV
     - -0.001 dB
     - -0.019 dB
   * - slow_cold_low_r
     - 0.909 V
     - +5.5 mV
     - -0.005 dB
     - -0.007 dB
   * - slow_hot_low_r
     - 0.857 V
     - +5.7 mV
     - -0.023 dB
     - -0.022 dB
   * - fast_hot
     - 1.102 V
     - -21.1 mV
     - +0.018 dB
     - -0.012 dB

The figures come from ``signoff sim signoff/hunpeak.toml replica_cm`` at each
corner, code 16, with the gain stages extracted and the replica, its input
and the ladder on the schematic.

Two designs failed on the way. A first cut zeroed the gates with the taps at
the low step, so the step ran from 0 to +100 mV at the gates. The stage's gain
rises with amplitude, and that step read 0.45 dB above the centred step at tt
and 4.3 dB above it at slow_cold, so the taps are now shorted while zero is
high. A second cut let the sampler track only between zero and step. The
sampling nodes then floated through the auto-zero, the reset charge of about
3 pC pulled vcm 130 mV above the threshold taps' common mode, and the
comparator cleared a bit 6 mV below the threshold at slow_cold_low_r. The
sampler now tracks through the whole time that step is low, as before.

Replica step gain against the main stages
-----------------------------------------

replica_match takes the replica's step gain at its gates, at the found code,
less a designed 0.10 dB, against half the chain gain at 100 MHz. The 0.10 dB
is the centre of the five corners. The remaining spread is the step's own
large-signal gain. The stage's gain rises with amplitude, and the 100 mV step
reads above the replica's small-signal gain by 0.10 dB at tt, 0.28 dB at
slow_cold, 0.15 dB at slow_cold_low_r, 0.02 dB at slow_hot_low_r and 0.05 dB
at fast_hot (``replica_cm``, code 16), while the main stages are judged on
their small-signal gain. Over the attempts below the extremes of the five
corners came closer, and slow_cold and fast_hot still sit just outside
0.1 dB.

.. list-table::
   :header-rows: 1
   :widths: 46 54

   * - Attempt
     - replica_match at tt, slow_cold, slow_cold_low_r, slow_hot_low_r, fast_hot
   * - vdd-gated triode units and high-poly units, taps at 0.875 V
     - held at the three first corners, -0.24 dB (ss, low R and C) and
       +0.15 dB (ff, high R and C) at the crossings
   * - source-referred lvt triode units, taps at 0.875 V
     - -0.23, -0.05, -0.27, -0.42, -0.24 dB with a 0.35 dB correction, a
       spread of 0.37 dB
   * - auto-zeroed coupling capacitors, replica at stage 2's CM
     - -0.04, +0.12, -0.05, -0.06, -0.12 dB with a 0.10 dB correction, a
       spread of 0.23 dB

The last line comes from ``signoff sim signoff/hunpeak.toml trimmed`` at each
corner without mismatch (gain stages extracted). A smaller step would shrink
the large-signal part as its square, but the specification sets the step at
100 mV and the threshold at 224 mV, so the row stays open in
``signoff/pending`` with these figures.

Kickback figures read zero
--------------------------

The first kickback measurement subtracted every trace from itself, because
ngspice took ``trace$index[start]`` as an element of the list variable
``index``. The testbench now copies the trace into a plain vector before it
indexes it. A vector made with ``let`` after one ``tran`` is also gone after
the next, so the search's vectors are declared in the const plot before the
first analysis.

Kickback of the comparator late in the strobe
---------------------------------------------

The comparator's netlist said that its kickback on xp and xn stays below
0.3 mV. Up to the decision, xp - xn moves by less than 0.1 mV, but later in
the strobe xp moves by 11 to 44 mV, because the precharged nodes keep
discharging and the pair drains fall into triode. The sampler resets xp and xn
before every decision, so no decision sees it. The comparator testbench prints
both windows, and the comment says what was measured.

Layout: floating pair strips and rule errors
--------------------------------------------

The first extraction found 8 lvt groups in place of 4, because the row straps
of the input pair stopped at the outer units' centres and left their outer
strips floating. The straps now run to the unit edges. A via stack on a load
ring hung 15 nm below the ring's metal 1 beside a source strip (met1.2), the
tap bars of the mirrored side were drawn with reversed x (li.5, licon.7), and
via3 without a column under them left metal-3 islands below the minimum area
(met3.6). The top pair row was more than 15 um from a substrate tap (LU.2),
so a tap bar sits above the pair.

Layout: bandwidth of the drawn chain
------------------------------------

The first extraction gave 0.897 GHz at slow_cold against the chain row's
0.9 GHz. About 50 fF of wiring sat on each output, mostly contact-to-contact
coupling inside the pair and bleed devices, with 8.3 fF from inp to inn
between adjacent gate tracks and 7.3 fF from outn to outp between parallel
metal-4 straps. Shorter and separated output straps (2.4 fF), input columns
on the input side at 1.2 um pitch (4.9 fF), and drain metal over 60 % of each
finger of the pair and the bleeds brought it to 0.919 GHz. Note that
``gencell`` places a cell by the lower-left corner of its bounding box, and
that gates shorter than 0.26 um get contacts alternately at top and bottom,
so each pair unit needs gate bars and input tracks on both sides.

Extracted fingers against one multi-finger instance
---------------------------------------------------

The kit's nfet and pfet models scale their corner shifts with an instance's
width and finger count. Magic extracts every finger of the drawn stage as an
instance of its own, while the schematic had one instance with nf=56 for each
tail. At slow_cold a lone finger carries 2 to 3 % less current, so the
extracted stage drew 0.691 mA against 0.705 mA, and replica_match, which sets
the extracted main stages against the replica's schematic, read -0.117 dB.
The load testbench's copy of a load likewise read 1.2 mV of VGS away from the
extracted load at slow_cold and fast_hot. The replica's tail units and the
load testbench's copies of the load and the bleeds are now written finger by
finger, which brings replica_match to -0.063 dB and the copy to within
0.001 mV.

Well capacitance counted twice in the extracted stage
-----------------------------------------------------

Magic extracted each pair well's own capacitance (0.12 fF/um2, about 12 fF a
side) before sa and sb were labelled, and about 3 fF for each load well, so
the extracted runs count that part on top of the kit's junctions, which
hunpeak_core places beside every stage instance. The excess is kept as a
small conservative load. Note also that ngspice runs outside signoff read
different figures (16.0 dB and 1.49 GHz against 17.0 dB and 1.32 GHz for the
chain) until signoff's start-up file was copied beside the deck.

Input offset testbench read the gain low at slow_cold
-----------------------------------------------------

The offset testbench took its DC gain from two operating points 1 mV apart.
At slow_cold that read 4.38 (12.8 dB) while an AC analysis of the same deck
gave 14.19 dB, because at the default reltol each output may settle anywhere
within about 1 mV, so the step of about 5 mV at the output was partly solver
error. The offset divides by that gain. The testbench now runs at reltol
1e-6 and takes the slope across +/-5 mV, which reads 5.125 (14.19 dB) at
slow_cold and leaves the offset sigma over 30 samples at tt at 2.79 mV
(``signoff sim signoff/hunpeak.toml offset --corner tt``, extracted stages).

Model fit of the chain's response
---------------------------------

A first fit of the model's poles and zero to the complex response (magnitude
and phase, unbounded) overflowed, and with the phase included it missed the
magnitude by 0.6 to 0.9 dB rms, because the chain's further poles add phase
that two poles cannot follow. The fit now takes the magnitude alone up to the
-3 dB bandwidth, with bounded log parameters from 10 MHz to 1 THz, refuses a
result that ends at a bound, and stays within 0.08 to 0.11 dB rms. The model's
own bandwidth then reads 1.75 GHz at tt against the chain's 1.58 GHz.

Model tanh against the chain's DC transfer
------------------------------------------

A first limit of 3 % of vsat on the residual of the tanh fit refused every
corner, because the chain's gain rises with the input before it clips hard,
and the residual is 68 to 73 mV rms (6 to 8 % of vsat). The limit is now
10 % of vsat. The cost is a model THD at 300 mVppd that is 4 to 17 dB below
the transistors' (verification record, section Model sweeps), so the model
serves the compression point and large swings only. A quasi-static cubic
fitted to the DC transfer within +/-60 mV of input gives -57.7 dBc of third
harmonic at tt against the transistors' -45.7 dBc at 150 MHz, and -25.2 dBc
at slow_cold against -37.0 dBc (a fit of the model testbench's chain_dc.raw,
run once), so the chain's small-signal distortion does not follow its DC
transfer and a static term would not close the gap at every corner.

Model sweep levels and the DC sweep axis
----------------------------------------

The THD sweep first fed each target peak-to-peak level as a peak amplitude,
which doubled every level. The printed swings (99.9 mVppd for a 50 mVppd
target) showed it, and the amplitude is now halved. The model testbench also
stopped at first because ngspice writes the sweep of ``dc vdiff`` into the
raw file as ``v(v-sweep)``, which it now reads.

Logic testbenches in Icarus
---------------------------

Declared as 0 at time zero, rst_n gave Icarus no falling edge, so the
asynchronous reset never fired and the first checks saw done and strobe as X.
rst_n now starts unknown and is then driven low. A first reset test asserted
reset only after two clock edges, by which time the case default had already
moved the unknown state to FINAL, so a copy of the RTL with the strobe's
reset removed read 0 unknown outputs. The test now asserts rst_n from
power-up, and that copy reads 1. Icarus also rejects automatic variables with
initialisers inside initial and always blocks, so they are module variables.

Flow slack printed as zero
--------------------------

``sta::worst_slack_cmd`` returns seconds, so the flow's first report printed
0.0000 ns for both slacks. It now formats them with ``sta::format_time``.

Layout: metal 3 islands in the degate and pbias stacks
------------------------------------------------------

The first DRC of the redrawn stage found metal 3 below its minimum area
(m3.6 in the kit's deck, met3.6 in Magic's) at the via stacks that take
degate and pbias from metal 1 or 2 up to metal 4. A stack of via2 and via3
leaves only the 0.32 um square of via3's metal 3. A stack that passes through
metal 3 now gets a 0.5 um square pad there.

Layout: diode end strips left off degate
----------------------------------------

The first LVS of the redrawn stage found 6 nfet_01v8 groups in place of 4,
with two lone diode strips as nets of their own, and DRC found metal 1 at
0.05 um from them (m1.2). The bar that joins the triode gates to the diode
pads ended at the outer diode pads, so the diode row's end strips, which are
the drains of its end diodes, reached past it. The bar now runs on to the end
strips, but only over the diode's own pad row, because the dummy pads of the
triode rows lie 0.05 um beyond the diode row's ends.

Layout: wider load over the deep n-well's edge
----------------------------------------------

With a load finger width of 4 um, DRC found the load's p-well less than
1.03 um inside the deep n-well (nwell.6 in the kit's deck, nwell.5a and 7 in
Magic's). The load was placed by its centre at a fixed height, so a wider
finger moved its lower guard ring down. The load is now placed by the lower
edge of its diffusion, and a wider finger moves the bleed row up instead.

Layout: chain bandwidth with the triode degeneration
----------------------------------------------------

With the triode degeneration and its gate bias drawn, the extracted chain at
code 26 reads 0.792 GHz at slow_cold against the row's 0.9 GHz, and 0.974 and
1.199 GHz at tt and fast_hot. The schematic of the same stage reads 0.938 GHz
at slow_cold with 19.23 dB of chain gain, while the extracted stages give
19.63 dB. Before the change the schematic read 1.156 GHz and the extracted
chain 0.987 GHz. The drawn wiring costs the chain 15.5 % at slow_cold now and
14.6 % then, so the margin that the schematic leaves (4 %) is the cause of
the miss.

The wiring of the new parts costs nothing measurable. With copies of the
chain deck at slow_cold and capacitors taken out of the extracted netlist,
removing those from degate and pbias to sa and sb (about 3 fF from degate to
each, and up to 1.1 fF from pbias) leaves 0.792 GHz, removing every wiring
capacitor gives 1.022 GHz, and removing those on outp and outn alone gives
0.966 GHz. The outputs carry 42 and 46 fF of wiring as before, mostly 14 fF
to the side's own source node, 9 fF to vdd and 7 fF to vbleed. A trial
layout whose output straps end at the load columns in place of the cell's
edge gave 0.806 GHz. The layout alone would need more than half of the output
wiring removed to meet the row, so the row waits for the schematic's sizing.

With the stage resized (32 triode units of 2.6/0.5, diodes of 2 um, loads of
4.5 um a finger and tails of 60 fingers a side), the extracted chain reads
0.975 GHz at slow_cold, 1.159 GHz at tt and 1.393 GHz at fast_hot, against
1.149, 1.308 and 1.567 GHz for the schematic. The outputs carry 43 and 47 fF
of wiring with the same split as before (14 fF to the side's own source node,
10 fF to vdd and 7 fF to vbleed), so the drawing still costs 15 % at
slow_cold, and the row is met through the schematic's larger margin.

Triode degeneration referred to the source nodes
------------------------------------------------

The vdd-gated triode units and the high-poly units kept the fixed-code drift
flat only while they kept their ratio. Where the resistors and the transistors
sit at opposite corners the gain at a fixed code moved by +1.17 dB (ss, low R
and C) and -0.44 dB (ff, high R and C) from -40 C to 85 C, and the replica,
whose source sits at another level than stage 2's, missed replica_match there.
Every unit is now an lvt triode device whose gate sits a diode voltage above
the stage's own source nodes, and no poly is left in the degeneration. Each
diode is fed from pbias and returns its current into sa or sb. Three diode
biases were tried, each in scratch runs of trimmed at the five corners
(schematic stages, no mismatch). The drift is the gain at 85 C less that at
-40 C at the found code.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Diodes
     - Drift at tt, slow_cold, slow_cold_low_r, slow_hot_low_r, fast_hot
     - Why it was not kept
   * - lvt, at the load's current density (24 units)
     - +1.14, +0.96, +2.41, +2.22, +1.37 dB
     - too little temperature coefficient
   * - standard threshold, at the load's density (16 units)
     - -0.01, -0.06, +1.55, +1.64, +0.04 dB
     - the low-resistor corners
   * - standard threshold, at a quarter of the load's density (32 units)
     - +0.07, -0.13, +0.78, +0.82, +0.28 dB (extracted stages)
     - kept

The lvt diodes make the units follow the load's 1/gm, which rose 11 % from
-40 C to 85 C at tt, and the units rose 10 %. The pair's 1/gm fell 3 %,
because the pair runs in moderate inversion on a current that rises 47 %, and
it is more than half of the resistance on the source side, so the gain still
rose by 0.7 dB a stage. The standard-threshold diodes add their threshold step
over the lvt units (about 0.15 V) to the units' overdrive, a nearly fixed part
that gives the degeneration the missing temperature coefficient. A lower
diode density lowers it further, which centres the drift at the typical
resistors.

The low-resistor corners carry 1.37 times the current of the typical
resistors at the same process and temperature, because the beta multiplier's
current goes as 1/R squared. The pair's gm rises with it faster than the
load's, so the gain at a fixed code is 0.5 dB a stage higher there, the found
code falls by four to six codes, and the drift at the lower code is larger.
Four vdd-gated units among sixteen, whose resistance does not follow the
current, narrowed the difference between slow_cold and slow_cold_low_r from
0.25 to 0.22 dB a stage only, and brought back the supply and common-mode
dependence, so they were not kept. Diodes fed from vdd through a high-poly
resistor read 0.3 to 0.5 dB apart between stage 1 and stage 2, because their
current follows each stage's source voltage. gain_tempco stays open at the two
low-resistor corners (``signoff/pending``).

Stage 2's tails at slow_hot_low_r
---------------------------------

The sink that read 89.8 mV at slow_hot_low_r was stage 2's (xstage2.xtaila),
not the replica's, whose sinks read 171 and 191 mV. There the reference
current is 1.52 times that of tt, and the found code was 10, so stage 1's
loads carried their largest current and their VGS put stage 2's input, and so
its sources, lowest. A sink's VDS of 147 mV against a VDSAT of 187 mV raised
stage 2's gain 0.7 dB above stage 1's at code 16, which the replica, at its
own input CM, did not see, so calibration set the chain high. Stage 2's margin
over VDSAT moves the two stages apart by 0.7 dB at -41 mV, 0.16 dB at +6 mV
and 0.03 dB at +25 mV (stage testbench, code 16, schematic).

The margin over VDSAT at code 16 at slow_hot_low_r was -41 mV before, and
each change moved it as follows, taken one at a time from there (stage
testbench, schematic): loads of 4.25 um fingers in place of 3.5 um, with five
gate units in place of four to hold the peaking, +36 mV; the reference
resistor 8 % longer, +40 mV; four more tail units for the diodes' current
(below), -23 mV. The whole change leaves +4 mV at code 16 and -30 mV at
code 10, where calibration lands at that corner. Wider loads were not kept
(below), so stage 2 still sits at the edge of saturation there, and the
replica's match at slow_hot_low_r read about 0.2 dB below that at tt.

With the replica zeroed at stage 2's input CM, the replica sees the same
level as stage 2 and its match at slow_hot_low_r reads within 0.02 dB of tt's.
Calibration lands at codes 8 to 11 there, and stage 2's lowest sink reads
144 mV at the nominal sample and 133 to 167 mV over the 8 samples (CI run of
commit 3a73059, extracted stages). The tail_headroom row is judged at 1.71 V,
slow and -40 C, where it reads at least 168 mV.

Chain bandwidth at the top code with the diode current
------------------------------------------------------

With the diodes' current taken from the tails, the chain at code 26 read
0.938 GHz at slow_cold on the schematic against 1.156 GHz before, because at
the top codes the bleed leaves the loads little current and the diodes took
40 uA of it. The extracted chain reads about 15 % below the schematic, so the
row would have missed. Four more tail units a side carry the diodes' current,
and the bleed units are 22/1 in place of 24/1 (with their source resistors
lengthened to match), so the top codes leave the loads more current. The
drawn chain reads 1.011, 1.203 and 1.448 GHz at slow_cold, tt and fast_hot
(``signoff run signoff/gain_stage.toml``, extracted). Bleed units of 20/1
were tried first and took span_high at tt to 1.27, below its 1.30.

THD at the low-current crossing
-------------------------------

Loads of 4.5 um fingers with six gate units gave the most margin at
slow_hot_low_r, but the THD read -29.5 dBc at ff, 1.71 V, -40 C with high
resistors and capacitors, where the reference current is lowest and the
loads' overdrive smallest, and -33.0 dBc at slow_cold. With 4.25 um fingers
and five gate units it reads -31.1 and -33.8 dBc (scratch runs of trimmed,
schematic, no mismatch).

Load testbench copy off by the triode bias
------------------------------------------

The load testbench took the stage 1 load current as half the stage's supply
current less one side's bleed, and its copy of the load then read 15 mV of
VGS away from the load at tt. The triode gate bias draws 80 uA from the
stage's supply and returns it through sa and sb, not through the loads. The
testbench now copies one source and diode of that bias, with the diode's
source held at sb1, and takes four times its current out.

Linearity under mismatch
------------------------

With the eight mismatch samples judged at every corner, two slow_cold samples
read -29.73 and -28.79 dBc at 300 mVppd and 150 MHz (trimmed at slow_cold,
extracted stages, ladder ratio 2.05). Sample 7 sits 33.6 mV off zero at the
output, and its second harmonic (-31.1 dBc) is as large as its third
(-32.8 dBc).

Cause: nearly all of the chain's distortion at slow_cold comes from stage 2.
At code 15 stage 1's output carries a third harmonic of -54.6 dBc while the
chain output reads -33.9 dBc (a two-stage deck of the schematic). The load's
current-to-voltage curve is expansive and the degenerated pair compresses, so
the third harmonic follows the loads' overdrive at the found code. The
untrimmed input offset turns the same curvature into second harmonic, with H2
near H3 + 20 log(6 x0 / A) for an output offset x0 and a peak swing A. A
3 sigma part (about 40 mV against 150 mV) puts H2 3 to 4 dB above H3. The
degeneration is not the cause: an ideal resistor in place of the triode units,
at the value that puts slow_cold at code 18, gave a worse third harmonic
(-31.5 dBc in the same deck).

Every change that raises the loads' overdrive at slow_cold also lowers stage
2's input CM at the low-resistor corners and their found codes. Load width,
unit count, tail count and pair width each trade about 1 dB of H2 (under a
7.3 mV input offset) for 4 mV of stage 2's tail VDS at slow_cold_low_r. Three
attempts were run (trimmed with 8 samples, extracted stages, ratio 2.05):

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Result
     - Why it was not kept
   * - 6 um pair fingers, 28 triode units of 2.45 um, 3.9 um load fingers,
       1.4 um load gate units
     - slow_cold nominal H3 -36.7 dBc, worst sample -31.22 dBc; drawn chain
       0.903 GHz
     - stage 2's tail read 148.1 mV in one slow_cold_low_r sample, and the
       fixed-code drift at slow_cold moved by -0.40 to -0.48 dB
   * - a linear share of the load, 8 kOhm of high poly across the outputs
       with 3.6 um loads (two-stage deck, schematic)
     - H2 -36.2 dBc under a 7.3 mV input offset with 165 mV of tail
     - span_high fell to 1.215 at tt and fast_hot found code 25; poly from
       vdd to each output raised the gain and dropped the codes to 0 to 7
   * - the first attempt with 3.95 um load fingers and 2.35 um triode units
     - thd held at all five corners over 8 samples (worst -33.17 dBc at
       slow_cold), tail at least 158.3 mV, H3 -35.7 dBc at the nominal
       sample, H2 -32.7 dBc under a 3 sigma input offset
     - the fixed-code drift moved to -0.57 dB (tt) and -0.74 dB (fast_hot),
       so gain_drift read up to 15.84 dB at fast_hot; input offset sigma fell
       only from 2.42 to 2.32 mV

The stage keeps its sizes. Raising the triode gate diodes' density (1.5 um
diodes) moved the drift back by +0.25 dB at slow_cold in the two-stage deck,
and lowered the found code by two, which costs the tail at slow_cold_low_r.
The budget of the THD repair (a third harmonic at most -37 dBc at the
nominal sample of the cold corners, a second at most -36 dBc under a 3 sigma
input offset) needs a stage whose gain depends less on the reference current,
or a trim of the input offset, not a further resize.

Calibrated gain above the centre
--------------------------------

The ladder ratio of 2.05 was set for 7.0 dB per stage before the degeneration
changed, and it left the nominal gain after calibration at 14.14 to 14.89 dB
over the five corners (trimmed with no samples, extracted stages). Lowering
the ratio by x dB lowers the chain by about 2x dB, so a ratio that centres
the highest and lowest corners on 14.0 dB came to 1.990. At 1.990 fast_hot
found code 14 in place of 13 and read 14.51 dB, because its target sat on a
code boundary. At 1.985 fast_hot finds code 13 and the corners read 13.59 to
14.32 dB. No ratio puts the two ends exactly symmetric, because the found
code moves the chain in steps of 0.2 to 0.25 dB. ``make centre-ladder``
repeats the calculation from a run at the five corners and proposes the
ratio, and the gain_centre row must be read after it, not the proposal
iterated. The lower codes cost tail headroom (176.7 to 169.2 mV at
slow_cold_low_r, nominal sample) and raise the peaking there (1.31 to
1.47 dB), and they improve the slow_cold THD at the nominal sample from
-33.31 to -34.67 dBc, and sample 7 there from -28.79 to -29.87 dBc.

The lower codes also reach the far temperature. A part calibrated at
slow_hot_low_r now finds codes 4 to 8 over the eight samples (8 to 11 at
2.05), and cooled to -40 C two samples read 145.9 and 147.8 mV on stage 2's
tails against the 150 mV of the tail_drift row, with peaking up to 1.92 dB
(trimmed at slow_hot_low_r with 8 samples, extracted stages). The gain at the
found code there rises 0.88 to 1.03 dB from -40 C to 85 C, so the part that
is calibrated hot sits low in code when it is cold. At the lower codes
gain_tempco itself moved at the nominal sample from +0.77 to +0.87 dB
(slow_cold_low_r) and from +0.87 to +0.96 dB (slow_hot_low_r). Three ratios were run:
2.05 holds tail_drift and misses gain_centre at fast_hot (14.89 dB) and
slow_hot_low_r (14.73 dB), 1.990 misses gain_centre at fast_hot (14.51 dB),
and 1.985 holds gain_centre and misses tail_drift. The ratio stays at 1.985,
and tail_drift stays open until the gain's temperature coefficient at the
low-resistor corners is reduced or the tracking mode follows the
temperature.

Replica fault caught by the whole model
---------------------------------------

The planted fault that leaves out four of the replica's eight triode units
was caught only by model_gain, which reruns the whole-circuit calibration and
the model fits at five corners, about 190 s a corner. The same slip lowers
the replica's step gain at code 16 on the replica_cm testbench from 7.34 to
8.00 dB to 5.24 to 5.95 dB. replica_cm_shift does not see it, because both
of its readings are of the same replica.

A first row put the replica's step gain at code 16 within 6.8 to 8.1 dB. It
caught the fault, but ``make crossings`` read 6.62 and 6.71 dB at
ff_rc_high_hot_1v71 and ff_rc_high_hot_1v89, where calibration finds codes
18 and 17, so the bound held the fault and not the design. The step gain at
code 16 that keeps the found code within 4 to 26 is about 5.3 to 8.2 dB
(rounding sweep at tt), which the fault reaches only at fast_hot. The row
now compares the replica with a main stage on the same testbench: the
replica's small-signal gain at 100 MHz less stage 2's, both at code 16 and
stage 2's input CM, within -0.1 to 0.1 dB, as replica_match asks of the
calibrated chain. It reads -0.022 to -0.007 dB over the five corners and
-0.026 to -0.009 dB at the crossings, and -1.74 to -2.15 dB with the fault,
in 12 to 20 s a corner.

Make targets on a fresh clone
-----------------------------

On a fresh clone ``make link-tt`` built only the cosimulation, and signoff
stopped for want of ``build/layout/gain_stage.gds``, because gain_stage has a
layout key. ``make crossings`` had no prerequisites at all, and the mismatch,
rounding and untrimmed targets lacked the layout. Every target now lists what
it uses, and the Python packages are installed through a stamp file on
``requirements.txt``. The testbenches that do not place gain_stage
(bias_ramps, bias_stability, kickback_strongarm) run without the layout.

A fault run on its own runs the whole specification first
----------------------------------------------------------

``signoff run --only faults`` first runs a clean copy of every row, which
takes nearly CI's whole time, before the faults. A single fault is timed
from its row's testbench at the five corners instead.

Far-temperature AC stopped at 1 GHz
-----------------------------------

The far-temperature run of the trimmed testbench stopped its AC at 1 GHz, so
it could not reach the -3 dB point, and only the 100 MHz gain was kept. It
now sweeps the main AC's range, and bandwidth, peaking and the lowest tail
VDS are read there beside gain_drift. The worst case is a part calibrated hot
at slow_hot_low_r that lands at code 8 and is cooled to -40 C.

Input CM below vref at the low-resistor cold corner
---------------------------------------------------

Stage 1's tail sinks follow the input CM at about 0.92 mV per mV. At
slow_cold_low_r, which carries the most reference current, they read
137.3 mV with the input at vref - 50 mV at the ladder ratio 2.05, and
136.9 mV at 1.985, against the 150 mV of the tail headroom row (``make
input-cm``, nominal sample). Gain and THD move by less than 0.06 dB over
vref ± 50 mV. The input CM range is therefore set by the first stage's tails
at low resistors and cold. At vref - 30 mV they read 155.0 mV, and the
8 mismatch samples read up to 9 mV below the nominal one at vref, so the
datasheet gives vref - 10 mV to vref + 50 mV. Above vref the limit is stage
2's tail, which does not follow the input.

Rows judged outside their corners by signoff sim
------------------------------------------------

A check of the tail_drift row with ``signoff sim`` at slow_cold_low_r printed
it missed at 147.2 mV. ``signoff sim`` judges every row at every corner that
it simulates, while the row holds a corners list of slow_hot_low_r alone,
whose far end is the -40 C, 1.71 V case. ``signoff run`` judges the row at its
own corner only.
