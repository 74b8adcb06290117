Verification outside CI
=======================

CI holds every row of the sign-off configuration at tt, slow_cold and
fast_hot. The records here come from make targets that you run by hand,
because they carry no row or take more corners than CI runs. Every figure is
from the schematic (transistor netlists with junction areas and estimated wire
loads, no extracted layout), and every target reruns in one command after a
circuit changes.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Target
     - Configuration and testbench
     - Record
   * - ``make kickback-strongarm``
     - ``bench/studies.toml``, ``kickback_strongarm``
     - kickback of the plain StrongARM at tt, slow_cold and fast_hot
   * - ``make bias-ramps``
     - ``signoff/hunpeak.toml``, ``bias_ramps``
     - reference start-up over five supply ramps at the same corners
   * - ``make bias-stability``
     - ``bench/studies.toml``, ``bias_stability``
     - loop gain and phase of the reference at the same corners
   * - ``make crossings``
     - ``bench/crossings.toml``, eight block testbenches
     - block figures and rows at the four corner crossings

Both configurations in ``bench/`` include ``signoff/hunpeak.toml``, so they
run the same testbenches against the same rows and cells. CI runs only the
configurations in ``signoff/``.

Comparator kickback
-------------------

The comparator (``spice/comparator.spice``) is a two-pair comparator with a
static preamplifier and a release latch. Its input devices are paired by level
(xp with refp on one tail, xn with refn on the other), carry their tail current
at all times and are cascoded. Their currents discharge two precharged nodes,
and whichever falls first releases a separate regenerative latch, which sets
a set-reset latch.

Kickback is measured on the ladder's own taps (``bench/kickback_fixture.inc``).
The fixture holds xp and xn on the 2 pF sampling capacitors of ``cds_sampler``
with zero low, takes refp, refn and vcm from ``cal_ladder`` with the step high,
and drives the replica outputs through 500 ohm. Before the strobe rises, xp - xn
is set 1 mV above refp - refn, which is the input near the end of a search.
Each excursion is read against its value 0.5 ns before the strobe rises, with
its sign, in two windows. The first ends when the latch resolves. The second
runs to 145 ns, 20 ns into the 25 ns strobe. The comparator's figures come
from a second comparator on this fixture in ``bench/comparator.sp``, placed
after the offset circuit so that the offset row keeps its mismatch draws. It
makes a run of that testbench take about 13 s instead of 6 s. The plain
StrongARM (``bench/strongarm_plain.spice``) has one clocked tail under pair A
(xp, xn) and pair B (refp, refn), the usual precharge and cross-coupled latch,
and input devices of the same size as the comparator's.

Run these commands to reproduce the table::

   signoff sim signoff/hunpeak.toml comparator --corner tt,slow_cold,fast_hot --samples 0 -j 2
   make kickback-strongarm

.. list-table:: Kickback on the sampling nodes, mV unless noted
   :header-rows: 2
   :widths: 28 12 12 12 12 12 12

   * -
     - Comparator
     -
     -
     - Plain StrongARM
     -
     -
   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - tt
     - slow_cold
     - fast_hot
   * - xp - xn up to the decision (``kickback_mv``)
     - -0.021
     - -0.010
     - -0.063
     - -84.0
     - -83.2
     - -81.6
   * - xp up to the decision (``kick_xp_mv``)
     - -0.51
     - -0.35
     - -0.78
     - -160.1
     - -133.3
     - -178.0
   * - xn up to the decision (``kick_xn_mv``)
     - -0.49
     - -0.35
     - -0.73
     - -92.7
     - -66.6
     - -116.3
   * - refp - refn up to the decision (``kick_ref_mv``)
     - -0.003
     - -0.001
     - -0.006
     - -1.53
     - -1.41
     - -1.68
   * - xp - xn to 145 ns (``kickback_strobe_mv``)
     - -22.4
     - -11.2
     - -28.6
     - -84.0
     - -83.2
     - -81.6
   * - xp to 145 ns (``kick_xp_strobe_mv``)
     - -29.1
     - -14.8
     - -43.7
     - -160.1
     - -133.3
     - -178.0
   * - xn to 145 ns (``kick_xn_strobe_mv``)
     - -6.7
     - -3.6
     - -15.1
     - -92.7
     - -66.6
     - -116.3
   * - Strobe to resolution, ns (``resolve_ns``)
     - 3.32
     - 4.30
     - 2.74
     - 0.50
     - 0.62
     - 0.42
   * - Decision 1 mV above the threshold (``decided_high``)
     - high
     - high
     - high
     - low
     - low
     - low
   * - Trip offset (``offset_mv``)
     - 0.06
     - 0.15
     - 0.04
     - 319.0
     - 230.6
     - 270.3

Note that the comparator's trip offset comes from its offset circuit at the
224 mV threshold, and the StrongARM's from the kickback fixture at the
ladder's 210 mV threshold.

The comparator's larger excursion over the strobe comes after its decision.
Once the latch has resolved, both precharged nodes keep discharging, the pair
drains fall into triode and their gate charge pulls xp down by up to 44 mV at
fast_hot. The sampler resets xp and xn before every decision, so this never
reaches a result.

The plain StrongARM was not kept because of its kickback. When the strobe
rises, its shared tail node falls and pulls every input gate down through its
gate capacitance. xp and xn float on 2 pF, while refp and refn sit on the
ladder's 15 pF of decoupling, so xp falls by 133 to 178 mV and xn by 67 to
116 mV, and refp - refn moves by under 2 mV. The device with the higher gate
carries more of the tail current and more gate charge, so xp falls further
than xn, and xp - xn loses 82 to 84 mV within the 0.4 to 0.6 ns that the
latch takes to resolve. Held 1 mV above its threshold, the StrongARM decides low at every
corner, and its trip lies 231 to 319 mV above the ladder's threshold, far
outside the specification's 2 mV offset sigma. The comparator's pairs never
switch, so up to its decision the strobe moves xp - xn by less than 0.1 mV.

Reference start-up over supply ramps
------------------------------------

``bench/bias_ramps.sp`` raises the supply from 0 V over each ramp time after
0.2 us, and reads the start time as the ``bias_startup`` row defines it. A
start time of 0 means that the reference current reached 90 % of its value
before the supply reached 90 % of its own, so the reference follows the ramp.
Run ``make bias-ramps`` to reproduce the table.

.. list-table:: Start time in us
   :header-rows: 1
   :widths: 40 20 20 20

   * - Supply ramp
     - tt
     - slow_cold
     - fast_hot
   * - 1 us
     - 0.513
     - 0.790
     - 0.389
   * - 10 us
     - 0.007
     - 0.838
     - 0
   * - 100 us
     - 0
     - 0
     - 0
   * - 1 ms
     - 0
     - 0
     - 0
   * - 10 ms
     - 0
     - 0
     - 0
   * - Settled current after every ramp, uA
     - 10.01
     - 6.72
     - 14.88

The reference starts on every ramp at every corner, and settles to the same
current after each.

Reference loop stability
------------------------

``bench/bias_stability.sp`` opens the beta multiplier's loop at the PMOS
mirror gate, as the bias testbench does for the ``bias_stability`` row. A
1 GH inductor closes the loop at DC, a 1 F capacitor injects the test signal,
and a copy of the mirror gate loads the diode in place of the gate that the
break removes. The testbench prints the gain and phase once a decade from
1 Hz to 10 GHz, every crossing of unity with its margin from 0 degrees (the
loop is positive feedback), and the peak gain when there is no crossing.
Run ``make bias-stability`` to reproduce the table.

.. list-table:: Loop gain of the reference
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Gain at DC and peak gain
     - 0.609
     - 0.580
     - 0.641
   * - Gain at 1 MHz
     - 0.606
     - 0.576
     - 0.639
   * - Gain and phase at 10 MHz
     - 0.429, -77.9 deg
     - 0.387, -84.6 deg
     - 0.478, -71.0 deg
   * - Gain and phase at 100 MHz
     - 0.027, -272 deg
     - 0.025, -284 deg
     - 0.031, -260 deg
   * - Crossings of unity
     - none
     - none
     - none

The loop gain peaks at DC and never reaches unity, so the loop has no
unity-gain frequency and no margin to read. The ``bias_stability`` row
records 180 degrees for this case.

Bias of the block testbenches
-----------------------------

The stage, dac, load and replica_cm testbenches take nbias and pbias from an
instance of ``bias_ref``, so each sees the reference's current at its corner
(10.0 uA at tt, 6.7 uA at slow_cold and 14.9 uA at fast_hot) instead of an
ideal 10 uA into unit diodes. At tt the figures move by under 1 %, apart from
the stage's peaking (0.084 to 0.067 dB). The stage testbench runs the reference
from its own supply source, so ``idd_ma`` still counts the stages, the replica
and the DAC alone.

Run each testbench at the three corners to reproduce the table. The figures
before the change come from the same command on the testbenches with ideal
sources::

   signoff sim signoff/hunpeak.toml stage --corner tt,slow_cold,fast_hot -j 2
   signoff sim signoff/hunpeak.toml dac --corner tt,slow_cold,fast_hot -j 2
   signoff sim signoff/hunpeak.toml load --corner tt,slow_cold,fast_hot -j 2
   signoff sim signoff/hunpeak.toml replica_cm --corner tt,slow_cold,fast_hot -j 2

.. list-table:: Figures at code 16, ideal 10 uA against bias_ref
   :header-rows: 2
   :widths: 36 16 16 16 16

   * -
     - slow_cold
     -
     - fast_hot
     -
   * - Figure
     - ideal
     - bias_ref
     - ideal
     - bias_ref
   * - ``stage.tail_vds_mv``
     - 114.0
     - 129.6
     - 261.4
     - 235.3
   * - ``stage.load_vov_mv``
     - 228.6
     - 185.9
     - 326.9
     - 401.9
   * - ``stage.idd_ma``
     - 2.587
     - 1.787
     - 2.726
     - 4.011
   * - ``stage.vbleed_v``
     - 0.260
     - 0.333
     - 0.628
     - 0.524
   * - ``stage.gain_db``
     - 12.74
     - 12.83
     - 14.67
     - 14.88
   * - ``stage.bw_ghz``
     - 1.958
     - 1.498
     - 1.464
     - 1.871
   * - ``stage.peaking_db``
     - 0.860
     - 0.119
     - 0.005
     - 0.093
   * - ``dac.span_low_pct``
     - -17.8
     - -19.0
     - -15.9
     - -15.5
   * - ``dac.span_high_pct``
     - 28.3
     - 48.0
     - 38.4
     - 29.0
   * - ``dac.dac_lsb_ua``
     - 8.20
     - 6.23
     - 9.59
     - 13.70
   * - ``dac.max_step_db``
     - 0.154
     - 0.339
     - 0.298
     - 0.182
   * - ``dac.settle_up_ns``
     - 34.7
     - 14.7
     - 14.3
     - 11.5
   * - ``load.load_current_ua``
     - 300.5
     - 204.5
     - 308.4
     - 455.8
   * - ``load.zin_l_nh``
     - 16.53
     - 16.16
     - 13.78
     - 14.16
   * - ``load.zin_q``
     - 0.112
     - 0.091
     - 0.076
     - 0.091
   * - ``replica_cm.cm_shift_db``
     - -0.324
     - -0.210
     - -0.208
     - -0.262
   * - ``replica_cm.replica_vs_stage2_db``
     - 0.273
     - 0.131
     - 0.147
     - 0.220

At slow_cold the chain carries 31 % less current than with the ideal source,
so the stage's bandwidth falls from 1.96 to 1.50 GHz and its peaking from
0.86 to 0.12 dB, while the tail VDS rises from 114 to 130 mV. At fast_hot it
carries 47 % more. The ``dac_monotonic`` and ``load_copy`` rows still hold at
every corner, and ``replica_cm_shift`` is still missed at every corner.

Corner crossings
----------------

The crossings pair the ends of the specification's ranges that the sign-off
corners keep apart. ``bench/crossings.toml`` adds them as corners to the
sign-off configuration. signoff reads a configuration outside ``signoff/``
without a locked limits file of its own name (``signoff validate`` and
``signoff sim`` both accept it).

.. list-table:: Crossing corners
   :header-rows: 1
   :widths: 26 14 14 14 32

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold``
     - ss
     - 1.71 V
     - -40 C
     - typical
   * - ``ff_hot_low_vdd``
     - ff
     - 1.71 V
     - 85 C
     - typical
   * - ``ss_rc_low``
     - ss
     - 1.8 V
     - 27 C
     - low
   * - ``ff_rc_high``
     - ff
     - 1.8 V
     - 27 C
     - high

``make crossings`` runs the bias, ladder, stage, dac, replica_cm, comparator,
sampler and load testbenches at the four corners, with ``--samples 0`` and two
jobs, and writes every figure to ``build/crossings/table.rst`` and signoff's
verdict on every row to ``build/crossings/rows.txt``. The target fails when a
run fails or a row is missed. The table below gives the main figures of each
block and every row that these testbenches carry.

.. list-table:: Block figures at the crossings
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Figure
     - ss_cold
     - ff_hot_low_vdd
     - ss_rc_low
     - ff_rc_high
     - Row
   * - ``bias.i_ref_ua``
     - 8.16
     - 11.17
     - 13.51
     - 7.93
     - ``bias_current``, met
   * - ``bias.start_us``
     - 0.878
     - 0.724
     - 0.705
     - 0.336
     - ``bias_startup``, met
   * - ``bias.pm_deg``
     - 180
     - 180
     - 180
     - 180
     - ``bias_stability``, met
   * - ``ladder.step_mv``
     - 99.93
     - 99.94
     - 99.93
     - 99.95
     - ``ladder_step``, met
   * - ``ladder.ratio``
     - 2.1004
     - 2.0998
     - 2.1004
     - 2.1000
     - ``ladder_ratio``, met
   * - ``ladder.settle_ns``
     - 5.98
     - 1.28
     - 1.28
     - 1.26
     -
   * - ``stage.gain_db`` at code 16
     - 13.64
     - 13.71
     - 15.89
     - 12.44
     -
   * - ``stage.bw_ghz``
     - 1.707
     - 1.674
     - 1.777
     - 1.512
     -
   * - ``stage.peaking_db``
     - 0.340
     - 0.142
     - 0.325
     - 0.001
     -
   * - ``stage.tail_vds_mv``
     - 122.0
     - 243.3
     - 133.5
     - 245.8
     -
   * - ``dac.monotonic``
     - 1
     - 1
     - 1
     - 1
     - ``dac_monotonic``, met
   * - ``dac.span_low_pct``
     - -18.4
     - -15.7
     - -16.9
     - -17.4
     -
   * - ``dac.span_high_pct``
     - 42.4
     - 29.1
     - 30.1
     - 43.3
     -
   * - ``replica_cm.cm_shift_db``
     - -0.247
     - -0.099
     - -0.508
     - -0.165
     - ``replica_cm_shift``, missed
   * - ``replica_cm.replica_vs_stage2_db``
     - 0.179
     - 0.053
     - 0.448
     - 0.101
     -
   * - ``comparator.offset_mv``
     - 0.18
     - -0.001
     - 0.12
     - 0.02
     -
   * - ``comparator.decision_ns``
     - 4.26
     - 3.38
     - 3.64
     - 3.00
     -
   * - ``comparator.kickback_mv``
     - -0.011
     - -0.078
     - -0.018
     - -0.026
     -
   * - ``sampler.division``
     - 0.901
     - 0.904
     - 0.891
     - 0.911
     - ``sampler_division``, met
   * - ``load.zin_l_nh``
     - 16.49
     - 18.53
     - 15.66
     - 14.33
     -
   * - ``load.zin_q``
     - 0.102
     - 0.107
     - 0.101
     - 0.079
     -
   * - ``load.copy_vgs_mv``
     - 0.0002
     - 0.0002
     - 0.00001
     - 0.0002
     - ``load_copy``, met

Every block works at every crossing. The one row missed is
``replica_cm_shift``, which is also missed at the sign-off corners and stands
in the pending list. It reaches -0.51 dB at ``ss_rc_low``, where the low
resistors raise the reference current to 13.5 uA, the stage gain at code 16
is 15.9 dB and the replica reads 0.45 dB above stage 2 (0.13 dB at tt). The
``comparator_offset`` row needs mismatch samples, so signoff leaves it out at
``--samples 0``. The comparator's systematic offset stays under 0.2 mV.

The whole circuit was run once at the crossings too, calibration included.
Run this command to reproduce it::

   signoff sim bench/crossings.toml trimmed --corner ss_cold,ff_hot_low_vdd,ss_rc_low,ff_rc_high --samples 0 -j 2

.. list-table:: Trimmed circuit at the crossings, no mismatch
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - ss_cold
     - ff_hot_low_vdd
     - ss_rc_low
     - ff_rc_high
     - Row
   * - ``trimmed.found_code``
     - 16
     - 18
     - 7
     - 21
     -
   * - ``trimmed.gain_db``
     - 13.77
     - 14.28
     - 14.24
     - 14.05
     -
   * - ``trimmed.bw_ghz``
     - 1.647
     - 1.544
     - 2.006
     - 1.235
     - met
   * - ``trimmed.peaking_db``
     - 0.278
     - 0.039
     - 0.861
     - 0
     - met
   * - ``trimmed.thd_dbc``
     - -38.7
     - -48.6
     - -54.8
     - -38.5
     - met
   * - ``trimmed.noise_nv``
     - 4.76
     - 5.89
     - 4.97
     - 5.59
     - met
   * - ``trimmed.replica_vs_main_db``
     - 0.096
     - -0.177
     - -0.104
     - 0.036
     - ``replica_match``, missed

Calibration brings the gain to within 0.3 dB of 14 dB at every crossing. At
``ss_rc_low`` it finds code 7, three codes above the bottom of the 4 to 26
window. The ``gain`` and ``found_code`` rows need mismatch samples, so they
are not judged here. ``replica_match`` is missed at ``ff_hot_low_vdd`` and
``ss_rc_low``, and the row stands open in the pending list.
