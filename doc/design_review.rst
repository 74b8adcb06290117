Design review
=============

The plan was reviewed before design started, by reading the specification,
the plan and the locked limits and by hand calculation, with no circuit
simulation. A second reading of the plan later added cases C1 and C2. The
table keeps each failing case, its severity, the fix (or the reason for none)
and the testbench or run that covers it. Severity is *blocking* where the case
breaks a binding row and *margin* where it costs part of a budget.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The replica was calibrated at a large signal and the main stages are
       judged at small signal. With a 0 to +100 mV step each load swings about
       0.7 of its bias current, and the chain settles near 12.5 dB at tt and
       12.1 dB at slow_cold.
     - blocking
     - The step is centred (-50 mV to +50 mV), and the remaining difference is
       corrected in the string ratio by a computed amount.
     - ``trimmed``: ``replica_vs_main_db`` at the found code, in the same
       sample, every corner
   * - R2
     - The search truncated, so quantisation was -1 LSB to 0 and lost up to
       0.66 dB near code 29.
     - blocking
     - A half-LSB cell makes every final code round (see C1 for its timing),
       and the found code must lie within 4 to 26.
     - ``trimmed``: ``found_code``; ``tests/test_sar_rounding.py`` runs the
       search in ``d_cosim`` against 62 targets between the codes; ``logic``
       meets every code boundary from both sides
   * - R3
     - Chopped passes overran the trim span, because the quarter-scale
       replica's offset (7 to 10 mV sigma) moved each pass by 4 to 6 LSB.
     - blocking
     - Chopping is dropped. Two MIM capacitors take the difference of the
       replica output across the step, so its offset cancels in every decision.
     - ``trimmed`` with 8 samples per corner; ``comparator`` with the
       capacitors in place
   * - R4
     - The comparator's two pairs sat at different common modes, so their gm
       ratio error did not cancel (0.46 dB at 3 sigma).
     - margin
     - The sampling nodes are reset to vcm, the centre of the string that gives
       the threshold, and the comparator is designed for 1.2 mV sigma.
     - ``comparator``: ``offset_mv`` with both pairs at vcm, 30 samples
   * - R5
     - A string current mirrored from the constant-gm reference made the step
       and threshold scale as 1/(mu R), from 49 mV to 186 mV over corners.
     - blocking
     - The string runs from vref to vss, so the step and threshold are
       divisions of vref.
     - ``ladder``: ``step_mv``, ``threshold_mv`` and ``ratio`` at every corner
   * - R6
     - The headroom table allowed 0.12 V of load overdrive at slow_cold, which
       gave about -22 dBc from the loads alone.
     - blocking
     - Load overdrive of at least 0.30 V, output CM 0.81 V, stage 2 tail VDS
       0.18 V with signal at slow_cold.
     - ``stage``: ``tail_vds_mv`` and ``load_vov_mv``; the thd row at every
       corner
   * - R7
     - At the top code the bleed carries 71 % of a side's current, which
       multiplies tail and bleed mismatch into load current (1.0 dB at 3 sigma
       with a 5 um^2 tail).
     - blocking
     - Tail sinks and bleeds are sized for the multiplication, and the source
       capacitance is counted in the peaking budget.
     - ``trimmed`` with 8 samples per corner
   * - R8
     - The replica's input CM differs from stage 2's, and the bleed multiplies
       the tail's channel-length error.
     - margin
     - A budget line of 0.10 dB, and tail sinks long enough that the CM
       difference moves the replica gain by at most 0.05 dB.
     - ``replica_cm``: ``cm_shift_db`` at tt and fast_hot
   * - R9
     - With a small load Cgs the gate resistor had to be about 25 kOhm, which
       alone gave about 13 nV/rtHz at the input.
     - margin
     - Load Cgs of at least 20 fF and gate resistance of at most 4 kOhm.
     - the noise row at every corner and noise_typ at tt
   * - R10
     - The bleed's headroom was checked at the easy corner, and a bleed sized
       for low noise ran into triode at fast_hot at the top codes.
     - margin
     - The bleed is held at fast_hot and the highest code reached, with kit
       resistor degeneration allowed.
     - ``dac``: ``monotonic`` over every code at every corner
   * - R11
     - A reference stuck at zero passed a settling-time row, and the 4-cycle
       wait after reset was shorter than the allowed start-up.
     - blocking
     - ``start_us`` is a crossing of 90 % of the expected current, at most
       2 us, and rst_n must rise at least 2 us after the supply settles.
     - ``bias`` at every corner; ``make bias-ramps`` from 1 us to 10 ms
   * - C1
     - With the half-LSB cell on during trials, trial c runs at c + 0.5, so
       code c is kept only when the target exceeds c + 0.5. The final code is
       0.5 to 1.5 LSB low (target 10.4 gives code 9), 0.25 to 0.75 dB low on
       the chain.
     - blocking
     - Trials run with half off, and half turns on after the last decision and
       in manual mode, so the applied value c + 0.5 lies within half an LSB of
       the target.
     - ``tests/test_sar_rounding.py`` (final value within half an LSB of
       every target); ``trimmed``: ``found_code``; ``logic`` checks half in
       every cycle, and the planted fault ``half_in_trials`` restores this case
   * - C2
     - Once zero falls, xp and xn float, so the comparator sees the replica's
       change times C/(C + Cp) while pair B sees the threshold directly. With
       C = 1 pF and Cp = 50 fF each stage is set 0.42 dB high.
     - blocking
     - The nominal C/(C + Cp) is folded into the string ratio together with
       the R1 correction, and C/Cp is kept above a minimum.
     - ``sampler``: ``division`` at every corner; ``trimmed``: ``gain_db``

A review of the circuit as first built added cases S1 to S4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At a fixed code 16 the chain gain rose from 13.07 dB at -40 C to
       14.70 dB at 85 C (tt), so a part calibrated at 85 C read 12.66 dB once
       cooled to -40 C, and one calibrated at -40 C read 15.30 dB at 85 C.
     - blocking
     - The cause is the high-poly degeneration, whose resistance rises far
       less with temperature than 1/gm of the pair and the loads. About half
       of it is now triode nfet units with their gates at vdd.
     - ``trimmed``: gain_drift (calibrated at the corner's temperature,
       measured at the other end) and gain_tempco (gain at 85 C less gain at
       -40 C at the found code, within 0.4 dB), 8 samples per corner
   * - S2
     - The ladder's decoupling settled with a time constant near 0.6 us,
       while the MSB decision comes 0.35 us after rst_n, and every testbench
       held vref at DC from t = 0.
     - margin
     - The threshold string runs at 20 uA, and the replica taps and the
       sampler's reset node sit on strings of their own, so the ratio is
       within 0.006 dB at the first decision.
     - ``ladder``: settle_db; ``power_up``: ratio at the first decision with
       vref ramped against vref held, 8 samples at tt and slow_cold
   * - S3
     - The string runs from vref to vss, so vref sources the ladder current.
       The plan and the README said that it sinks it.
     - minor
     - The datasheet and README state that vref sources about 50 uA.
     - ``ladder``: i_string_ua
   * - S4
     - The stage, dac, load and replica_cm testbenches biased their blocks
       from an ideal 10 uA, while the reference gives 6.7 to 14.9 uA over
       the corners.
     - margin
     - Every block testbench takes its bias from bias_ref.
     - those testbenches at every corner; the figures before and after are in
       the verification record

Checked and found not faulty at the review: the cycle count, vbleed settling,
metastability with 50 ns to resolve, the power total, the bandwidth of two
identical stages and the CI time.

Changes after the review
------------------------

Seven changes to the plan were made during design. Each was checked by
simulation rather than by a second reading.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Covered by
   * - The replica's input taps sit near the top of the ladder (input CM
       0.835 V), and vcm (0.78 V) serves only the comparator and the reset
       switches.
     - At vcm the replica's tail sinks were in or near triode (71 mV at
       slow_cold), and its step gain read up to 1.5 dB per stage high.
     - ``replica_cm``, ``replica_match``, ``stage``
   * - The comparator pairs its inputs by level (inap with inbp, inan with
       inbn), keeps the input devices on, and lets their currents discharge the
       precharged nodes that release the latch.
     - A single-tail StrongARM with the two pairs on separate sides read the
       unequal kickback on xp and refp as more than 100 mV of offset.
     - ``comparator`` (30 samples)
   * - The sampling capacitors are about 2 pF each, and the ladder ratio is
       2.10 instead of 2.24.
     - The comparator adds about 214 fF to each sampling node, so 1 pF gave a
       division of 0.80 to 0.84. The ratio holds the division (0.90) and the
       replica's 0.35 dB excess over the main stages.
     - ``sampler``, ``ladder_ratio``, ``gain``
   * - Each side of every pair sits in a p-well of its own tied to its
       source, so the input pair of a drawn stage is a cross-coupled quad of
       four wells in place of a finger-level common centroid.
     - With the pair's body effect the replica's tail sinks had 149 mV at
       slow_cold against 150 mV.
     - ``trimmed``: tail_headroom at slow_cold, 8 samples
   * - About half the degeneration is four triode nfet units beside two
       high-poly units.
     - The fixed-code gain rose by 1.6 dB from -40 C to 85 C (S1).
     - ``trimmed``: gain_drift and gain_tempco
   * - The replica taps (vref and vref - 50 mV) and the sampler's reset node
       sit on strings of their own, apart from the threshold string.
     - The comparator's kick and the reset charge reached the replica taps
       and refn through the shared string and set tt one code high.
     - ``trimmed``: gain and found_code; ``ladder``: ratio and settle_db
   * - The comparator is named for what it is, a two-pair comparator with a
       static preamplifier and a release latch.
     - It was named a StrongARM, which it is not. A plain clocked-tail
       two-pair StrongARM lost 82 to 84 mV of xp - xn to kickback before it
       resolved.
     - ``comparator``: kickback_mv at every corner; ``make kickback-strongarm``

Review of the changes
---------------------

The seven changes above were reviewed in the same way, by reading the
specification, the plan and the circuit and by short decks at single corners.
The cases found are F1 to F7.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - The drawn gain_stage still had its pair in the substrate, while the
       schematic had the pair in p-wells of its own, so LVS failed.
     - blocking
     - The pair is redrawn in four isolated p-wells, and the wells'
       junctions sit beside each instance in the level above.
     - LVS of the drawn gain_stage
   * - F2
     - The triode units' overdrive is vdd less the stage's source voltage.
       The replica's source follows vref and stage 2's follows vdd, so the
       calibrated gain at tt reads 14.37 dB at 1.71 V and 13.87 dB at 1.89 V,
       and more than half of replica_cm_shift comes from the triode units.
     - margin
     - Fixed in the second build (T2 below). The triode gates are referred
       to each stage's own source nodes, and the replica's gates are zeroed
       at its own output CM, which is stage 2's input CM.
     - ``trimmed``: gain at every corner; ``replica_cm``: replica_cm_shift
   * - F3
     - The reset divider (about 11 kohm on 22 pF) recovers slowly from the
       reset charge of each trial code, so pair A sits 10 to 15 mV above
       pair B at the first decisions. The trip moves by 0.08 to 0.13 mV per mV,
       about 0.05 dB per stage at a decision on its boundary.
     - margin
     - Accepted inside the budget line for the replica's offset after the
       capacitors (0.05 dB). A divider at 40 uA cut the difference to 9 mV
       only, for 30 uA more from vref, and was not kept.
     - ``trimmed``: found_code; ``make rounding-sweep``
   * - F4
     - hunpeak_core had lost the load wells' junctions and the stage's wire
       estimates, so trimmed, link and power_up ran without about 30 fF on
       each stage output.
     - margin
     - The junctions sit beside each stage instance in hunpeak_core, and the
       extracted stage brings its wiring.
     - every testbench of ``signoff/hunpeak.toml`` on the extracted stage
   * - F5
     - The README said that vref sinks about 10 uA, while the ladder sources
       45 to 56 uA from it.
     - minor
     - The README states that vref sources about 50 uA.
     - ``ladder``: i_string_ua
   * - F6
     - The specification asks for a two-pair StrongARM, and the comparator is
       a two-pair comparator with a static preamplifier.
     - minor
     - Kept, because a plain StrongARM lost 82 to 84 mV of xp - xn to
       kickback. The deviation stands in ``signoff/pending``.
     - ``comparator``: kickback_mv; ``make kickback-strongarm``
   * - F7
     - The step switches' on-resistance reads up to 15 kohm at slow_cold at
       the taps' level, against the 0.7 kohm that the netlist stated.
     - minor
     - The comment now says so. The taps now drive only the coupling
       capacitors in series with the replica gates, about 30 fF, and the
       step settles within a few nanoseconds.
     - ``ladder``: settle_rise_ns

Second build
------------

The third review read the first build against the crossings of the
resistors' and the transistors' corners. Case T2 concerns the degeneration and
the replica, and this build fixes it. The comparator (T1) and the model's
distortion (T3) are still open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T2
     - The triode units took their gates from vdd, so their share of the
       degeneration followed the supply and the transistor corner while the
       high-poly share followed the resistor corner. At the crossings the gain
       at a fixed code moved by +1.17 dB (ss, low R and C) and -0.44 dB (ff,
       high R and C) from -40 C to 85 C, and replica_match read -0.24 to
       +0.15 dB. A gate bias that follows the constant-gm reference would
       give a resistance proportional to the reference resistor and bring
       back the first build's 1.6 dB drift. The replica's input CM was fixed
       at 0.875 V while stage 2's moved from 0.86 to 1.10 V.
     - blocking
     - Every degeneration unit is an lvt triode device whose gate sits a
       standard-threshold diode voltage above the stage's own source nodes,
       at a quarter of the load's current density, and no poly is left. The
       replica takes the step through coupling capacitors and is zeroed at
       its own output CM, so replica_cm_shift reads -0.023 to +0.018 dB.
       The fixed-code drift at the two low-resistor corners (+0.77 and
       +0.87 dB) and replica_match at slow_cold and fast_hot (+0.12 and
       -0.12 dB) stay open in ``signoff/pending``, with their attempts in the
       design notes.
     - ``trimmed``: gain, gain_drift, gain_tempco and replica_match at the
       five corners; ``replica_cm``; ``make crossings``

Fourth review
-------------

The fourth review read the circuit after the source-referred degeneration as
netlists and runs: a clean clone's CI, the crossings at the nominal sample,
mismatch samples at the cold corners and the per-sample spectra of the
distortion runs. Its cases are U1 to U5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - U1
     - With the THD row judged on the eight mismatch samples, two slow_cold
       samples read -29.73 and -28.79 dBc against -30 dBc. The untrimmed input
       offset (2.42 mV sigma) leaves up to 34 mV at the output, and the
       stages' curvature turns it into a second harmonic as large as the
       third.
     - blocking
     - Three resizes of the pair, the loads and the triode units were run
       (design notes, section Linearity under mismatch). The best held the
       row at every corner but moved the gain's drift at fast_hot past the
       gain_drift row, so the stage keeps its sizes. The lower codes of the
       centred ratio (U2) bring sample 7 to -29.87 dBc, and the row stays
       open in ``signoff/pending``. The budget of a third harmonic at most
       -37 dBc and a second at most -36 dBc under a 3 sigma offset is not met.
     - ``trimmed``: thd with h2_dbc and h3_dbc, 8 samples, five corners;
       ``make mismatch``: THD mean + 3 sigma per corner
   * - U2
     - The nominal gain after calibration read 14.14 to 14.89 dB, about
       0.45 dB above the centre, and fast_hot reached 15.42 dB at mean +
       3 sigma over 30 samples.
     - margin
     - The ladder ratio is 1.985 in place of 2.05, and the corners read 13.59
       to 14.32 dB at the nominal sample. The lower codes cost the far
       temperature at slow_hot_low_r (U3).
     - ``trimmed``: the gain_centre row (13.5 to 14.5 dB, every corner);
       ``make centre-ladder``; ``make mismatch``
   * - U3
     - A part calibrated at one temperature end was judged at the other only
       on its 100 MHz gain, because the far-temperature AC stopped at 1 GHz.
     - margin
     - The far-temperature run sweeps the main AC's range and reads
       bandwidth, peaking and the lowest tail VDS. At the ratio 1.985 two
       slow_hot_low_r samples cooled to -40 C read 145.9 and 147.8 mV, and
       tail_drift stays open in ``signoff/pending``.
     - ``trimmed``: the peaking_drift, bandwidth_drift and tail_drift rows,
       8 samples
   * - U4
     - Every testbench drove the input CM at exactly vref, and stage 1's tails
       follow the input CM.
     - margin
     - The datasheet states the input CM range from runs of the calibrated
       chain at vref - 50, -30, 0 and +50 mV. Stage 1's tails hold from
       vref - 30 mV at the nominal sample and from about vref - 10 mV under
       mismatch at slow_cold_low_r, and gain and THD move by less than
       0.05 dB, so the datasheet gives vref - 10 mV to vref + 50 mV.
     - ``make input-cm`` at slow_cold and slow_cold_low_r
   * - U5
     - A clean clone's CI took 31 min 40 s, of which 334 s were the faults,
       because replica_degeneration_unit reran the whole model testbench at
       five corners.
     - margin
     - The fault is caught by the replica_stage_match row on the replica_cm
       testbench, 12 to 20 s a corner, and the faults took 35 s in
       place of 334 s. The clean clone's CI of commit 913ceb9 still took
       35 min 35 s, because the spec check grew from 1485 s to 2011 s. The
       far-temperature AC of the 45 trimmed runs now sweeps to 30 GHz, which
       is the bench change of this build, and its cost was not timed on its
       own. The 30 minutes stay open in ``signoff/pending`` (ci_time).
     - the CI log's times

Planted faults
--------------

Each planted fault is a patch in ``tests/faults/`` that signoff applies to a
copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Fault
     - Slip
     - Caught by
   * - ``ladder_unit_length``
     - one threshold unit of the ladder typed as l=2.75 in place of l=20.75
     - ``ladder``: the ladder_ratio row
   * - ``pair_b_straps``
     - the B units of the drawn input pair take the A units' strap offsets
     - LVS of the drawn gain_stage
   * - ``replica_degeneration_unit``
     - four of the replica's eight triode units are left out, so its
       degeneration is about twice the intended value and calibration sets
       the main stages 3.6 dB high at tt
     - ``replica_cm``: the replica_stage_match row, the replica's
       small-signal gain less stage 2's at code 16 (-1.74 to -2.15 dB against
       -0.1 to 0.1 dB)
   * - ``half_in_trials``
     - the half-LSB cell is on during the trials and off in the final cycle,
       case C1
     - ``logic``: the logic_bench row (3840 failed checks)
