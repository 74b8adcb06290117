Verification outside CI
=======================

CI holds every row of the sign-off configuration at its five corners (tt,
slow_cold, slow_cold_low_r, slow_hot_low_r and fast_hot). The records here come from make targets that you run by hand,
because they carry no row or take more corners than CI runs. Each section says
which netlists it used, and every target reruns in one command after a circuit
changes.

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
     - ``bench/crossings.toml``, eight block testbenches and ``trimmed``
     - block figures and rows at the ten corner crossings
   * - ``make input-cm``
     - ``bench/studies.toml``, ``input_cm``
     - gain, tail headroom and THD of the calibrated chain with the input CM
       moved from vref, at slow_cold and slow_cold_low_r
   * - ``make model-thd``, ``make model-compression``
     - ``signoff/hunpeak.toml``, ``model``, then ``bench/model_sweeps.py``
     - THD and gain compression of the fitted model at the five corners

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

The table was taken before the replica taps and the reset node moved to
strings of their own. The same two commands on the present ladder give the
comparator's figures within 0.02 mV of those above, and the StrongARM's
within 6 % (xp - xn loses 80.9 to 83.2 mV, and its trip lies 268 to 305 mV
from the threshold).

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

These runs hold bias_ref alone, on its schematic. ``bench/bias_ramps.sp`` raises the supply from 0 V over each ramp time after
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

These figures were taken on the circuit as first built, before the changes of
the corner closure, because they compare the two bias sources and nothing
else. The stage, dac, load and replica_cm testbenches take nbias and pbias from an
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
``signoff sim`` both accept it). Slow transistors with low resistors at 1.71 V
are sign-off corners at both temperature ends (slow_cold_low_r and
slow_hot_low_r), so their 1.89 V ends are here, with fast transistors and high
resistors at both supply and temperature ends.

.. list-table:: Crossing corners
   :header-rows: 1
   :widths: 30 12 14 14 30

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
   * - ``ss_rc_low_cold_1v89``
     - ss
     - 1.89 V
     - -40 C
     - low R, high C
   * - ``ss_rc_low_hot_1v89``
     - ss
     - 1.89 V
     - 85 C
     - low
   * - ``ff_rc_high_cold_1v71``
     - ff
     - 1.71 V
     - -40 C
     - high
   * - ``ff_rc_high_hot_1v71``
     - ff
     - 1.71 V
     - 85 C
     - high
   * - ``ff_rc_high_cold_1v89``
     - ff
     - 1.89 V
     - -40 C
     - high
   * - ``ff_rc_high_hot_1v89``
     - ff
     - 1.89 V
     - 85 C
     - high

``make crossings`` runs the bias, ladder, stage, dac, replica_cm, comparator,
sampler, load and trimmed testbenches at the ten corners, with ``--samples 0``
and four jobs, and writes every figure to ``build/crossings/table.rst`` and
signoff's verdict on every row to ``build/crossings/rows.txt``. The target
fails when a run fails or a row is missed. The run below was made on
2026-12-25 by ``make crossings`` in a fresh clone of commit 4f7ca5f, with the
ladder ratio of 1.985, the drawn gain stages extracted and every other block
on its schematic. Rows that carry mismatch samples (gain, bandwidth, peaking,
thd, tail_headroom and the far-temperature rows) are not judged at
``--samples 0``, so their figures are read from the table below. The rows, as
signoff printed them:

.. code-block:: text

   row bias_startup, met on the schematic: 0.83436 us (at most 2) at ss_cold; 10 values from 0.22234 to 0.83436
   row bias_stability, met on the schematic: 180 deg (at least 60) at ss_cold; 10 values from 180 to 180
   row bias_current, met on the schematic: 5.67928 uA (at least 5, at most 20) at ff_rc_high_cold_1v71; 10 values from 5.6793 to 13.851
   row ladder_step, met on the schematic: 99.6644 mV (at least 99, at most 101) at ss_rc_low_cold_1v89; 10 values from 99.664 to 99.765
   row ladder_ratio, met on the schematic: 1.98506 (at least 1.9751, at most 1.9949) at ss_rc_low_cold_1v89; 10 values from 1.985 to 1.9851
   row ladder_settling, met on the schematic: 0.00528756 dB (at most 0.02) at ff_rc_high_hot_1v71; 10 values from 0.00015315 to 0.0052876
   row dac_monotonic, met on the schematic: 1 (at least 1) at ss_cold; 10 values from 1 to 1
   row replica_cm_shift, met on the schematic: 0.0168925 dB (at least -0.05, at most 0.05) at ss_rc_low_hot_1v89; 10 values from -0.00177 to 0.016893
   row replica_step_gain, missed on the schematic: 6.6243 dB (at least 6.8, at most 8.1) at ff_rc_high_hot_1v71; 10 values from 6.6243 to 7.924, 2 outside
   row sampler_division, met on the schematic: 0.913404 (at least 0.88, at most 0.92) at ff_rc_high_hot_1v71; 10 values from 0.89119 to 0.9134
   row load_copy, met on the schematic: 0.000239303 mV (at most 1) at ff_rc_high_cold_1v71; 10 values from 3.4314e-05 to 0.0002393
   row noise, met on the schematic: 5.703 nV/rtHz (at most 12) at ff_rc_high_hot_1v71; 10 values from 3.817 to 5.703
   row noise_typ, met on the schematic: 5.703 nV/rtHz (at most 8) at ff_rc_high_hot_1v71; 10 values from 3.817 to 5.703
   row gain_centre, missed on the schematic: 13.367 dB (at least 13.5, at most 14.5) at ff_rc_high_cold_1v71; 10 values from 13.367 to 14.349, 1 outside
   row replica_match, missed on the schematic: -0.128 dB (at least -0.1, at most 0.1) at ss_rc_low_hot_1v89; 10 values from -0.128 to 0.125, 3 outside
   row coupling_division, met on the schematic: 0.9803 (at least 0.975, at most 0.99) at ss_rc_low; 10 values from 0.9803 to 0.9843
   row span_low, missed on the schematic: 0.9369 (at most 0.7) at ss_rc_low_hot_1v89; 10 values from 0.8144 to 0.9369, 10 outside
   row span_high, missed on the schematic: 1.2835 (at least 1.3) at ff_hot_low_vdd; 10 values from 1.2835 to 1.6179, 2 outside

Every block works at every crossing, and replica_cm_shift holds at all ten
(-0.002 to +0.017 dB). After calibration the gain reads 13.37 to 14.35 dB at
the nominal sample, and 13.27 to 14.59 dB at the far temperature end with the
code found at the corner's own temperature, so gain_drift holds at every
crossing. Bandwidth reads at least 1.376 GHz (1.414 GHz at the far
temperature), peaking at most 1.04 dB, THD at most -32.28 dBc
(``ff_rc_high_cold_1v71``) and the lowest tail sink 189.7 mV (at the far
temperature of ``ss_rc_low_hot_1v89``). The found codes are 7 to 18. These
rows are missed where process and passives part (the rows at tt only are
judged here at every crossing):

- gain_centre: 13.37 dB at ``ff_rc_high_cold_1v71``, against 13.5 dB. The
  row is the project's own and is judged at the five sign-off corners, where
  the centred ratio puts the nominal gain at 13.59 to 14.32 dB.
- gain_tempco (``trimmed.drift_db``): +0.66, +0.64 and +0.68 dB at
  ``ss_rc_low`` and its 1.89 V ends, against 0.4 dB, and -0.10 to -0.23 dB
  at the fast, high-resistor crossings.
- replica_match: +0.125 dB at ``ff_rc_high_cold_1v71``, +0.10 dB at
  ``ff_rc_high_cold_1v89`` and -0.128 dB at ``ss_rc_low_hot_1v89``, against
  0.1 dB. The replica against stage 2 at small signal (replica_stage_match)
  stays within -0.026 to -0.009 dB.
- span_low and span_high, which are missed at tt too (span_high is judged at
  tt only and reads 1.28 to 1.62 here).

These cases stand in ``signoff/pending`` as crossing_tempco and
crossing_replica_match. The figures of each testbench:

==============  =========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
bias            ss_cold    ff_hot_low_vdd  ss_rc_low  ff_rc_high  ss_rc_low_cold_1v89  ss_rc_low_hot_1v89  ff_rc_high_cold_1v71  ff_rc_high_hot_1v71  ff_rc_high_cold_1v89  ff_rc_high_hot_1v89
==============  =========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
i_expected_ua   7.232      9.821           11.78      7.035       9.403                13.85               5.679                 8.04                 5.774                 8.137
loop_gain_dc    0.5848     0.6025          0.6239     0.5777      0.6013               0.6371              0.5654                0.5841               0.5633                0.5834
loop_gain_peak  0.5848     0.6025          0.6239     0.5777      0.6013               0.6371              0.5654                0.5841               0.5633                0.5834
pm_deg          180        180             180        180         180                  180                 180                   180                  180                   180
i_ref_ua        7.232      9.821           11.78      7.035       9.403                13.85               5.679                 8.04                 5.774                 8.137
idd_ua          29.65      40.29           48.01      29.38       38.86                56.53               23.67                 33.19                24.68                 34.06
kick_mv         19.59      31.22           22.53      40.85       28.27                28.74               29.16                 35.25                51.99                 53.19
t_supply        1.1e-06    1.1e-06         1.1e-06    1.1e-06     1.1e-06              1.1e-06             1.1e-06               1.1e-06              1.1e-06               1.1e-06
t_start         1.934e-06  1.785e-06       1.784e-06  1.419e-06   1.439e-06            1.64e-06            1.579e-06             1.664e-06            1.349e-06             1.322e-06
start_us        0.8344     0.6853          0.6841     0.3187      0.3394               0.5402              0.4788                0.5637               0.2486                0.2223
==============  =========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================

==============  ========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
ladder          ss_cold   ff_hot_low_vdd  ss_rc_low  ff_rc_high  ss_rc_low_cold_1v89  ss_rc_low_hot_1v89  ff_rc_high_cold_1v71  ff_rc_high_hot_1v71  ff_rc_high_cold_1v89  ff_rc_high_hot_1v89
==============  ========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
z_vcm_kohm      10.57     11.58           9.276      12.76       9.021                9.576               12.41                 13.17                12.41                 13.17
z_refp_kohm     1.225     1.302           1.081      1.43        1.053                1.114               1.393                 1.475                1.393                 1.475
z_refn_kohm     8.172     8.7             7.172      9.589       6.978                7.4                 9.33                  9.895                9.33                  9.895
z_rinp_kohm     14.92     3.843           3.853      3.586       2.954                3.037               5.119                 4.182                3.13                  3.379
vcm_v           0.7692    0.7694          0.7689     0.7696      0.7688               0.769               0.7695                0.7696               0.7695                0.7696
refp_v          0.8725    0.8727          0.8721     0.8729      0.8721               0.8722              0.8728                0.8729               0.8728                0.8729
refn_v          0.6746    0.6747          0.6743     0.6749      0.6742               0.6744              0.6748                0.6749               0.6748                0.6749
threshold_mv    197.9     198             197.9      198         197.8                197.9               198                   198                  198                   198
i_string_ua     51.57     48.16           58.77      43.7        60.41                56.95               44.92                 42.34                44.92                 42.34
low_before      -0.04986  -0.04987        -0.04984   -0.04988    -0.04983             -0.04984            -0.04988              -0.04988             -0.04988              -0.04988
high            0.04986   0.04987         0.04984    0.04988     0.04983              0.04984             0.04988               0.04988              0.04988               0.04988
low_after       -0.04986  -0.04987        -0.04984   -0.04988    -0.04983             -0.04984            -0.04988              -0.04988             -0.04988              -0.04988
step_mv         99.71     99.73           99.67      99.76       99.66                99.68               99.75                 99.76                99.75                 99.76
ratio           1.985     1.985           1.985      1.985       1.985                1.985               1.985                 1.985                1.985                 1.985
settle_rise_ns  14.38     3.48            2.84       3.94        2.94                 2.8                 4.02                  4.14                 3.78                  4.04
settle_fall_ns  14.38     3.48            2.84       3.94        2.94                 2.8                 4.02                  4.14                 3.78                  4.04
settle_ns       14.38     3.48            2.84       3.94        2.94                 2.8                 4.02                  4.14                 3.78                  4.04
ratio_first     1.984     1.985           1.985      1.984       1.985                1.985               1.984                 1.984                1.984                 1.984
settle_db       0.003055  0.001094        0.001006   0.003698    0.0007395            0.0001531           0.003773              0.005288             0.002586              0.004005
==============  ========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================

============  =========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
stage         ss_cold    ff_hot_low_vdd  ss_rc_low  ff_rc_high  ss_rc_low_cold_1v89  ss_rc_low_hot_1v89  ff_rc_high_cold_1v71  ff_rc_high_hot_1v71  ff_rc_high_cold_1v89  ff_rc_high_hot_1v89
============  =========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
tail_vds_mv   231.2      382.5           273.1      502.1       365.2                341.9               396.5                 423.1                570.9                 596.4
out_cm_v      0.9359     0.9609          0.9688     1.087       1.083                1.025               1.006                 0.99                 1.182                 1.165
load_vov_mv   172.5      301.9           282.8      212.4       198.7                359.5               147.9                 272.3                148.1                 272.6
idd_ma        2.035      2.87            3.343      2.071       2.686                3.966               1.642                 2.362                1.696                 2.42
stage1_ma     0.7966     1.131           1.3        0.8089      1.033                1.528               0.6444                0.9292               0.6565                0.9421
stage2_ma     0.8059     1.142           1.333      0.8294      1.079                1.593               0.6558                0.9412               0.6832                0.9714
replica_ma    0.2015     0.2853          0.3329     0.2072      0.2694               0.3974              0.1638                0.2351               0.1706                0.2426
dac_ma        0.2309     0.3117          0.3779     0.2251      0.3048               0.4479              0.1784                0.2563               0.1852                0.2635
replica_cm_v  0.9361     0.9609          0.9692     1.087       1.083                1.026               1.006                 0.9901               1.182                 1.165
vbleed_v      0.3293     0.4425          0.4079     0.5214      0.4697               0.5142              0.3878                0.4759               0.5615                0.6488
gain_db       14.79      13.8            15.73      13.47       15.55                15.89               13.26                 13.16                13.48                 13.38
stage1_db     7.401      6.916           7.898      6.766       7.808                8.013               6.647                 6.601                6.774                 6.737
stage2_db     7.387      6.88            7.834      6.707       7.745                7.881               6.617                 6.561                6.709                 6.644
chain_max     15.28      14.11           16.36      13.47       15.79                16.28               13.31                 13.25                13.49                 13.38
bw_hz         1.738e+09  1.726e+09       1.934e+09  1.548e+09   1.958e+09            1.819e+09           1.65e+09              1.537e+09            1.515e+09             1.451e+09
input_cap_f   1.47e-13   1.445e-13       1.458e-13  1.439e-13   1.471e-13            1.437e-13           1.482e-13             1.421e-13            1.467e-13             1.414e-13
bw_ghz        1.738      1.726           1.934      1.548       1.958                1.819               1.65                  1.537                1.515                 1.451
peaking_db    0.4889     0.3097          0.6256     0           0.2414               0.3857              0.0454                0.08278              0.00778               0.00262
input_cap_ff  147        144.5           145.8      143.9       147.1                143.7               148.2                 142.1                146.7                 141.4
============  =========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================

==============  =========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
dac             ss_cold    ff_hot_low_vdd  ss_rc_low  ff_rc_high  ss_rc_low_cold_1v89  ss_rc_low_hot_1v89  ff_rc_high_cold_1v71  ff_rc_high_hot_1v71  ff_rc_high_cold_1v89  ff_rc_high_hot_1v89
==============  =========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
monotonic       1          1               1          1           1                    1                   1                     1                    1                     1
span_low_pct    -18.24     -14.75          -16.21     -16.57      -17.81               -15.37              -17.88                -15.3                -18.33                -15.51
span_high_pct   41.34      27.78           31.72      36.53       43.13                29.17               39.39                 31.68                43                    34.27
min_step_db     0.08842    0.07367         0.07851    0.08205     0.08408              0.07511             0.08835               0.0752               0.09087               0.07615
max_step_db     0.2797     0.1851          0.2019     0.262       0.3096               0.1865              0.2742                0.2224               0.3071                0.2491
dac_lsb_ua      6.693      9.026           10.8       6.654       8.984                12.93               5.219                 7.524                5.472                 7.836
dac_offset_ua   7.1        9.92            11.78      7.124       9.385                14.03               5.623                 8.145                5.834                 8.355
half_lsb        0.4897     0.4881          0.4885     0.4843      0.4764               0.477               0.5006                0.4833               0.4913                0.4734
vhigh           0.3272     0.4402          0.4041     0.5203      0.4684               0.5101              0.3874                0.474                0.5611                0.647
vback           0.5729     0.7958          0.752      0.8049      0.7402               0.9266              0.6073                0.8075               0.7857                0.9859
upcross         1.874e-08  1.918e-08       2.625e-08  2.142e-08   1.714e-08            1.621e-08           2.205e-08             2.123e-08            2.173e-08             2.11e-08
downcross       9.821e-08  9.804e-08       9.418e-08  9.988e-08   9.461e-08            9.343e-08           1.002e-07             9.976e-08            9.991e-08             9.956e-08
settle_up_ns    13.69      14.13           21.2       16.37       12.09                11.16               17                    16.18                16.68                 16.05
settle_down_ns  43.16      42.99           39.13      44.83       39.56                38.38               45.12                 44.71                44.86                 44.51
==============  =========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================

=======================  ========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
replica_cm               ss_cold   ff_hot_low_vdd  ss_rc_low  ff_rc_high  ss_rc_low_cold_1v89  ss_rc_low_hot_1v89  ff_rc_high_cold_1v71  ff_rc_high_hot_1v71  ff_rc_high_cold_1v89  ff_rc_high_hot_1v89
=======================  ========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
gate_low                 -0.04767  -0.04481        -0.04448   -0.04549    -0.04444             -0.04338            -0.04698              -0.04512             -0.04586              -0.04525
gate_high                0.05066   0.05356         0.05367    0.05303     0.05407              0.05479             0.05151               0.05344              0.05262               0.0533
out_low                  -0.114    -0.09937        -0.1103    -0.09946    -0.1098              -0.1079             -0.1029               -0.09659             -0.1014               -0.09789
out_high                 0.1216    0.119           0.1334     0.1164      0.1347               0.1365              0.1134                0.1147               0.1173                0.1156
replica_input_cm_v       0.9424    0.9529          0.9652     1.076       1.075                1.016               1.005                 0.9812               1.168                 1.151
stage2_input_cm_v        0.938     0.9636          0.9759     1.093       1.092                1.04                1.009                 0.9933               1.189                 1.173
gate_step_mv             98.33     98.37           98.15      98.53       98.5                 98.17               98.49                 98.55                98.48                 98.55
replica_gain_db          7.59      6.927           7.898      6.813       7.897                7.924               6.832                 6.624                6.929                 6.714
cm_offset_mv             4.351     -10.73          -10.71     -16.45      -16.8                -23.35              -4.34                 -12.05               -21.07                -22
replica_gain_stagecm_db  7.591     6.918           7.889      6.802       7.886                7.907               6.827                 6.615                6.914                 6.699
cm_shift_db              -0.00177  0.009233        0.0096     0.01093     0.01125              0.01689             0.004627              0.009371             0.01496               0.0151
replica_ac_db            7.375     6.865           7.824      6.684       7.736                7.865               6.597                 6.538                6.684                 6.617
stage2_db                7.388     6.88            7.834      6.708       7.745                7.881               6.617                 6.561                6.709                 6.643
replica_vs_stage2_db     -0.01263  -0.01511        -0.01039   -0.0233     -0.009134            -0.01505            -0.02086              -0.02304             -0.02449              -0.02615
=======================  ========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================

===================  =========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
comparator           ss_cold    ff_hot_low_vdd  ss_rc_low  ff_rc_high  ss_rc_low_cold_1v89  ss_rc_low_hot_1v89  ff_rc_high_cold_1v71  ff_rc_high_hot_1v71  ff_rc_high_cold_1v89  ff_rc_high_hot_1v89
===================  =========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
trip_in_mv           250.1      249.2           252.9      247.2       248.4                252.6               247.6                 246.5                248.5                 247
offset_mv            0.1817     -0.0008101      0.1225     0.01706     0.3031               0.07032             0.1051                -0.01742             0.197                 -0.01287
offset_dc_mv         1.344      1.133           1.266      1.185       1.471                1.211               1.295                 1.117                1.419                 1.155
decision_ns          4.26       3.38            3.64       3           3.18                 3.34                3.46                  3.38                 2.58                  2.72
supply_ua            24.26      30.7            29.72      34.08       33.41                35.21               27.39                 30.7                 38.35                 40.13
balance_in_mv        221.7      221             224.2      219.2       219.8                224                 219.5                 218.7                220.2                 219.1
decided_high         1          1               1          1           0                    1                   1                     1                    1                     1
resolve_ns           4.56       3.44            3.78       3.1         3.6                  3.42                3.6                   3.44                 2.76                  2.78
kickback_mv          0.04201    -0.06334        -0.01568   -0.02203    -0.1481              -0.02893            -0.01155              -0.05969             0.0643                -0.04689
kickback_strobe_mv   -11.59     -20.93          -20.19     -21.2       -19.5                -23.54              -17.54                -19.06               -23.64                -22.17
kick_xp_mv           -0.466     -0.6027         -0.5233    -0.61       -0.9391              -0.6033             -0.4824               -0.5652              -0.8031               -0.7215
kick_xp_strobe_mv    -15.69     -28.25          -26.18     -29.65      -25.6                -32.62              -22.49                -25.68               -34.33                -34.93
kick_xn_mv           -0.508     -0.5431         -0.5285    -0.6197     -0.791               -0.5933             -0.4899               -0.5095              -0.8674               -0.6953
kick_xn_strobe_mv    -4.096     -7.315          -5.983     -8.455      -6.103               -9.084              -4.955                -6.627               -10.68                -12.76
kick_ref_mv          -0.004486  -0.006523       -0.006911  -0.00345    -0.003679            -0.007531           -0.002564             -0.005144            -0.003051             -0.004457
kick_ref_strobe_mv   -0.4285    -0.7682         -0.7158    -0.8134     -0.7089              -0.7938             -0.6908               -0.7426              -0.8991               -0.8301
kick_refp_mv         -0.03987   -0.05694        -0.0492    -0.05285    -0.05943             -0.05832            -0.04209              -0.05155             -0.06093              -0.06141
kick_refp_strobe_mv  -1.389     -2.52           -2.226     -2.763      -2.222               -2.82               -2.038                -2.361               -3.239                -3.358
kick_refn_mv         -0.03539   -0.05042        -0.04229   -0.0494     -0.05642             -0.05079            -0.03953              -0.04641             -0.05788              -0.05695
kick_refn_strobe_mv  -0.9604    -1.752          -1.51      -1.95       -1.513               -2.034              -1.348                -1.619               -2.356                -2.562
===================  =========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================

================  ========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
sampler           ss_cold   ff_hot_low_vdd  ss_rc_low  ff_rc_high  ss_rc_low_cold_1v89  ss_rc_low_hot_1v89  ff_rc_high_cold_1v71  ff_rc_high_hot_1v71  ff_rc_high_cold_1v89  ff_rc_high_hot_1v89
================  ========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
division          0.9013    0.9037          0.8912     0.9113      0.9081               0.8917              0.9103                0.9134               0.9076                0.9117
c_ff              1962      1962            1732       2207        2207                 1732                2207                  2207                 2207                  2207
cp_ff             214.8     209.1           211.4      214.7       223.2                210.3               217.5                 209.2                224.8                 213.7
inject_mv         0.01877   -0.01721        0.02018    -0.003      0.02187              0.01386             0.003432              -0.01428             0.01243               -0.007734
inject_cm_mv      -0.4095   0.3335          -0.3953    -0.01238    -0.4698              -0.2848             -0.1642               0.2924               -0.3183               0.1228
reset_residue_mv  0.001141  0.0003598       0.0008613  0.0003325   0.0006354            0.0007021           0.0004664             0.0003759            0.0003083             0.0003186
================  ========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================

===============  =========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
load             ss_cold    ff_hot_low_vdd  ss_rc_low  ff_rc_high  ss_rc_low_cold_1v89  ss_rc_low_hot_1v89  ff_rc_high_cold_1v71  ff_rc_high_hot_1v71  ff_rc_high_cold_1v89  ff_rc_high_hot_1v89
===============  =========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
load_current_ua  224.4      329.1           364.3      233.6       286.1                424.6               187.4                 270                  188                   270.6
copy_vgs_mv      4.195e-05  0.0001183       0.0001337  0.0001621   0.0001067            3.431e-05           0.0002393             5.52e-05             0.0001131             9.225e-05
gate_r_ohm       1271       1231            1228       1076        1011                 1198                1103                  1231                 887.4                 1054
load_cgs_ff      41.41      41.22           42.25      40.46       42.04                42.54               40.58                 40.55                40.59                 40.56
load_l_nh        15.31      14.86           14.46      11.62       10.28                14.35               12.11                 14.99                7.906                 11.22
load_q           0.1052     0.09552         0.1048     0.07174     0.07977              0.09796             0.0786                0.08842              0.05149               0.06633
zin_l_nh         16.05      17.07           15.14      13.63       10.99                14.49               14.42                 16.88                9.694                 12.86
zin_q            0.1072     0.1081          0.1075     0.083       0.0839               0.0972              0.0918                0.0976               0.0625                0.0752
===============  =========  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================

========================  =======  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
trimmed                   ss_cold  ff_hot_low_vdd  ss_rc_low  ff_rc_high  ss_rc_low_cold_1v89  ss_rc_low_hot_1v89  ff_rc_high_cold_1v71  ff_rc_high_hot_1v71  ff_rc_high_cold_1v89  ff_rc_high_hot_1v89
========================  =======  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================
found_code                12       16              9          16          8                    7                   16                    18                   16                    17
draw_difference_mv        0.0405   0.0272          0.0094     0.0188      0.0158               0.0364              0.0251                0.0206               0.0095                0.0017
drift_draw_difference_mv  0.0405   0.0272          0.0094     0.0188      0.0158               0.0364              0.0251                0.0206               0.0095                0.0017
gain_db                   13.86    13.89           14.35      13.62       13.8                 14.27               13.37                 13.74                13.62                 13.72
stage1_db                 6.93     6.964           7.185      6.825       6.897                7.162               6.712                 6.895                6.841                 6.913
bw_ghz                    1.871    1.695           2.155      1.493       2.221                2.072               1.601                 1.427                1.458                 1.376
peaking_db                0.682    0.231           1.039      0           0.672                0.848               0.022                 0.006                0                     0
noise_nv                  4.162    5.391           4.561      4.95        3.817                5.132               4.209                 5.703                4.067                 5.602
tail_vds_mv               195      328.5           205.3      330.3       189.9                221                 300                   342.7                310.3                 353
span_low                  0.8671   0.8511          0.9133     0.8322      0.9168               0.9369              0.8189                0.822                0.8144                0.8311
span_high                 1.516    1.284           1.445      1.372       1.618                1.438               1.405                 1.288                1.444                 1.332
gain_drift_db             14.11    13.86           14.59      13.38       14.44                13.59               13.27                 13.96                13.48                 13.9
bw_drift_ghz              1.712    1.814           2.036      1.455       2.054                2.302               1.487                 1.499                1.414                 1.414
peaking_drift_db          0.652    0.233           0.993      0           0.779                0.697               0.056                 0.002                0                     0
tail_drift_mv             218.2    291.1           218        347.4       221.4                189.7               342                   300.4                352.7                 310.5
drift_db                  0.254    0.027           0.658      -0.129      0.639                0.676               -0.101                -0.226               -0.132                -0.182
coupling_division         0.9821   0.9822          0.9803     0.9839      0.9843               0.9806              0.9835                0.984                0.9835                0.9841
replica_step_db           7.026    6.978           7.171      6.876       6.919                7.104               6.909                 6.936                7.007                 6.894
replica_vs_main_db        -0.004   -0.068          -0.104     -0.036      -0.081               -0.128              0.125                 -0.032               0.1                   -0.065
thd_swing_mvppd           307.4    303.4           300.9      306.4       301.2                300.1               319.6                 306.3                317.5                 305.3
thd_dbc                   -38.29   -46.97          -51.29     -39.79      -45.92               -56.33              -32.28                -42.31               -33.11                -43.64
h2_dbc                    -67.53   -71.73          -74.55     -67.57      -72.03               -76.99              -63.75                -68.78               -64.34                -69.5
h3_dbc                    -38.32   -46.98          -51.31     -39.81      -45.94               -56.38              -32.33                -42.32               -33.14                -43.66
========================  =======  ==============  =========  ==========  ===================  ==================  ====================  ===================  ====================  ===================

Extracted stages against the schematic
--------------------------------------

The trimmed testbench was run without mismatch on both netlists of the gain
stage: the extracted layout (as CI runs it, ``signoff run
signoff/hunpeak.toml`` on 2026-12-24) and the schematic (``signoff sim
signoff/hunpeak.toml trimmed --corner tt,slow_cold,fast_hot --samples 0
--schematic -j 3``). Every other block is its schematic in both.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt extracted
     - tt schematic
     - slow_cold extracted
     - slow_cold schematic
     - fast_hot extracted
     - fast_hot schematic
   * - found code
     - 17
     - 17
     - 15
     - 15
     - 18
     - 18
   * - gain (dB)
     - 14.252
     - 14.242
     - 13.900
     - 13.802
     - 14.336
     - 14.389
   * - bandwidth (GHz)
     - 1.576
     - 1.816
     - 1.504
     - 1.762
     - 1.775
     - 2.047
   * - peaking (dB)
     - 0.194
     - 0.246
     - 0.304
     - 0.421
     - 0.192
     - 0.230
   * - noise (nV/rtHz)
     - 5.247
     - 5.266
     - 4.727
     - 4.749
     - 5.514
     - 5.530
   * - tail VDS (mV)
     - 227.3
     - 227.3
     - 168.7
     - 168.7
     - 272.8
     - 272.8
   * - drift, 85 C less -40 C (dB)
     - -0.021
     - -0.022
     - -0.096
     - -0.055
     - 0.160
     - 0.114
   * - replica_vs_main (dB)
     - -0.057
     - -0.052
     - -0.063
     - -0.014
     - -0.031
     - -0.058
   * - THD (dBc)
     - -45.73
     - -45.75
     - -36.97
     - -37.48
     - -54.15
     - -53.87

The drawn wiring costs 13 to 15 % of the bandwidth and lowers the peaking.
The schematic's tails are single instances with many fingers, while the
extraction gives one instance a finger, which moves the gain at slow_cold by
0.1 dB (design notes, section Extracted fingers against one multi-finger
instance).


Model sweeps
------------

The behavioural model (``model/hunpeak_amp.va``) is a differential amplifier
whose small-signal response is

.. math::

   H(s) = A \frac{1 + s/\omega_z}{(1 + s/\omega_{p1})(1 + s/\omega_{p2})}

followed by an output limit, v_od = vsat tanh(y / vsat), where y is the
filtered input. The ``model`` testbench calibrates the whole circuit from
power-up, freezes the found code and simulates the chain (extracted gain
stages, every other block on its schematic) with 100 fF per output. The
magnitude of its AC response from 10 MHz to the -3 dB bandwidth gives A and the
poles and zero. A tanh with free gain and offsets, fitted to the DC transfer
over a differential input of -0.4 to 0.4 V, gives vsat. The testbench then
simulates the model in ngspice with those parameters, and prints its gain at
100 MHz against the transistors' and its output 1 dB compression point at
150 MHz (twice the fundamental's amplitude, differential). Run this to get the
figures below::

   signoff sim signoff/hunpeak.toml model --corner tt,slow_cold,fast_hot -j 2 --out build/model/fits

.. list-table:: Fitted model, model against transistors at the found code
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - found code
     - 17
     - 15
     - 18
   * - A (dB)
     - 14.21
     - 13.85
     - 14.30
   * - f_p1 = f_p2 (GHz)
     - 0.923
     - 0.845
     - 1.039
   * - f_z (GHz)
     - 0.563
     - 0.499
     - 0.635
   * - vsat (mV)
     - 1061
     - 967
     - 1216
   * - transistors, gain at 100 MHz (dB)
     - 14.252
     - 13.900
     - 14.336
   * - model, gain at 100 MHz (dB)
     - 14.247
     - 13.897
     - 14.329
   * - model_agreement, absolute difference (dB)
     - 0.005
     - 0.004
     - 0.008
   * - p1db, model (mVppd)
     - 1346
     - 1226
     - 1543

Both poles land on the same frequency at every corner, so the fit holds a
double real pole with the zero below it. The pole-zero fit stays within 0.08
to 0.11 dB rms of the chain up to its bandwidth. Above the bandwidth the model
falls more slowly than the chain, whose further poles it lacks, so its own -3
dB bandwidth reads 1.75 GHz at tt against the chain's 1.58 GHz. The
tanh misses the DC transfer by 68 to 73 mV rms (6 to 8 % of vsat), because the
chain's gain first rises with the input (at tt its slope at 0.05 to 0.1 V of
input is about twice the slope at zero) and then clips hard, which a tanh cannot
follow. The fit refuses a residual above 10 % of vsat.

Run ``make model-thd`` and ``make model-compression`` to fit the model at the
three corners and sweep it. Each writes ``build/model/params.csv`` with the
fitted parameters, and ``build/model/thd_sweep.csv`` (THD of a 150 MHz sine
against the output's peak-to-peak swing, from a Blackman-Harris FFT over 12
periods) or ``build/model/compression.csv`` (fundamental output and gain at
150 MHz against the differential input). Give ``MODEL_FITS`` the
``spec/model`` folder of an earlier run to sweep without fitting again.

.. list-table:: Model sweeps at 150 MHz
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - THD at 300 mVppd out, model (dBc)
     - -55.6
     - -54.0
     - -58.0
   * - THD at 300 mVppd out, transistors (dBc)
     - -45.7
     - -37.0
     - -54.2
   * - output where the model's THD reaches -30 dBc (mVppd)
     - 1210
     - 1100
     - above 1335
   * - small-signal gain at 150 MHz, model (dB)
     - 14.28
     - 13.95
     - 14.36
   * - gain at 1 V ppd input, model (dB)
     - 7.90
     - 7.18
     - 8.85

The transistors' THD at tt comes from
``signoff sim signoff/hunpeak.toml trimmed --corner tt --samples 0 -j 1``
(``trimmed.thd_dbc``, extracted stages), and that of the other corners from the
section Extracted stages against the schematic above. Every row of the model passes at every
corner.

The model's THD at 300 mVppd is 9.9 dB below the transistors' at tt, 16.9 dB
below at slow_cold and 3.8 dB below at fast_hot, so the model is optimistic
and you must not read the THD row from it. A tanh fitted to the DC transfer
takes vsat from the hard limit near 1 V, and at 300 mVppd it gives only its
third harmonic of about (v/vsat)^2 / 12. The chain's distortion at small
swings comes from its loads, whose current and gm move with the signal, and
it is largest at slow_cold, where the tails have the least headroom (168.7 mV)
and the tanh fit misses the transfer by the most. The model is meant for the
compression point and for large swings, where both are set by the same limit.

Logic of sar_cal
----------------

CI runs the logic of ``sar_cal`` through two command testbenches of
``signoff/hunpeak.toml``, ``logic`` and ``flow``, each once and without a
corner. Both build from ``rtl/sar_cal.sv`` of the tree they run in, so a
planted fault in ``rtl/`` reaches them. You can run the same scripts by hand:

.. code-block:: sh

   make logic
   make flow

The outputs go to ``build/logic`` and ``build/flow``. Under ``signoff sim``
they go to the run's own folder.

Self-checking testbench
~~~~~~~~~~~~~~~~~~~~~~~

``tests/logic/sar_cal_tb.sv`` places ``sar_cal`` in a model of what it
calibrates, with the 20 MHz clock:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Model
   * - Replica
     - Step gain against code with half off, from the rounding sweep at tt
       (codes 14 to 20, section Rounding of the found code of the mismatch
       record) and the trim span rows (code 0 at 0.817 and code 31 at 1.375
       of code 17 with half on), linear in between. Half on adds half of the
       step to the next code. The output is the gain times -50 mV with step
       low and +50 mV with step high (99.72 mV in all).
   * - Sampler
     - Tracks the replica output while zero is high, then passes the change
       since zero fell, times the division of 0.902.
   * - Comparator
     - Compares the sampled change, plus an offset of +0.88 mV, with the
       case's threshold on the rising edge of strobe. cmp follows 2 ns later
       and holds until the next strobe.

The bench checks every output at a quarter period after each rising edge and
strobe again after each falling edge. Cycle n is the one that the n-th rising
edge after the release of rst_n (or the fall of man) starts, and the release
comes 5 ns after a falling edge. The expected levels are:

.. list-table::
   :header-rows: 1
   :widths: 22 18 10 10 10 20 10

   * - Cycle
     - code
     - half
     - zero
     - step
     - strobe
     - done
   * - 1 to 4 (wait)
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0
   * - 5, 8, 11, 14, 17 (trial, first)
     - trial code
     - 0
     - 1
     - 0
     - 1 in the first half, except in cycle 5
     - 0
   * - 6, 9, 12, 15, 18 (trial, second)
     - trial code
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 7, 10, 13, 16, 19 (trial, third)
     - trial code
     - 0
     - 0
     - 1
     - 1 in the second half
     - 0
   * - 20 and later (final)
     - found code
     - 1
     - 1
     - 0
     - 1 in the first half of cycle 20
     - 1

Strobe is registered on the falling edge, so it stays high for one period,
from the falling edge of a decision cycle to the falling edge of the next
cycle. The trial code is the code kept so far with the trial's bit set, and
a bit is kept when cmp is low at the rising edge that ends its third cycle.
With man high, code must equal man_code within 1 ns of every change, half
must be high, zero high, step, strobe and done low. done must first read high
in cycle 20, and the found code must hold for 8 cycles after it while cmp is
inverted.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - What runs
   * - Targets
     - The 64 thresholds of ``tests/cases/sar_cal_targets.txt``. Each sits
       0.05 mV below or above the trip of one code (threshold 100 mV and
       400 mV at the ends), so every boundary from code 0 to 31 is met with
       the comparator deciding both ways, and the list gives the code that
       must be found.
   * - cmp held
     - cmp high throughout (code 0) and low throughout (code 31).
   * - Reset midway
     - rst_n asserted in the wait (cycle 2), in a trial (cycle 9), while
       strobe is high (cycles 13 and 19) and after done (cycle 23). The
       outputs must reach their reset levels within 1 ns, and a full
       calibration follows.
   * - man midway
     - man raised in the wait (cycle 3), in a trial (cycle 10), while strobe
       is high (cycle 16) and after done (cycle 22). man_code moves four
       times between clock edges, then man falls and a full calibration
       follows.

The bench runs in Verilator, as ``d_cosim`` does, and in Icarus, which keeps
X and Z, so a check of ``===`` fails on an unknown level. ``logic.failures``
is the sum of the failed checks of both runs, and a log of each run in the
output folder lists the first 40 failures.

Reset test
~~~~~~~~~~

``tests/logic/sar_cal_reset_tb.sv`` runs in Icarus with the clock running and
man, man_code and cmp driven. rst_n is unknown until 1 ns and then low for
three cycles, so every register starts unknown. The test samples the ten
output lines (code[4:0], half, step, zero, strobe and done) 1 ns after every
clock edge: through reset, a calibration and 40 cycles, four cycles with man
high while man_code moves, a second calibration that is reset again in its
twelfth cycle, and 40 cycles after the last release, 294 samples in all.
``logic.unknown_outputs`` counts the lines that were X or Z in any sample.

Flow
~~~~

``flow/run_flow.sh`` runs the stock OpenROAD flow (``$FLOW_HOME``, platform
sky130hd) on ``rtl/sar_cal.sv`` through to ``6_final.odb``, with two threads
and its work folder in the output folder. Synthesis reads the RTL through
``read_slang``. The flow repairs at two corners, slow (``ss_100C_1v60``) and
fast (``ff_n40C_1v95``), from the kit's Liberty in
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``, with setup and hold
margins of 0.1 ns. Timing repair after clock tree synthesis is moved to
``flow/post_cts.tcl``, which reads ``flow/constraint.sdc`` again with the
clock propagated before it repairs and legalises.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Constraint
     - Value
   * - Clock period, uncertainty
     - 50 ns, 0.2 ns
   * - Input delay (rst_n, man, man_code)
     - 10 ns after the rising edge
   * - Input delay (cmp)
     - 5 ns after the falling edge
   * - Output delay
     - 10 ns before the rising edge
   * - Driver, load
     - sky130_fd_sc_hd__buf_2, 10 fF
   * - Derate
     - 0.95 early and 1.05 late, on cells and nets

After routing, ``flow/timing.tcl`` times the layout in one OpenROAD session
for each corner. It reads ``6_final.odb``, that corner's Liberty alone, the
SDC and the flow's OpenRCX parasitics (``6_final.spef``). ``flow/figures.py``
takes the worst setup and hold slack of the two sessions and the violation
count of detailed routing from the routing step's metrics, and fails when a
report is missing or no path is timed.

Figures
~~~~~~~

Run with ``signoff sim signoff/hunpeak.toml logic --corner tt -j 2`` and
``signoff sim signoff/hunpeak.toml flow --corner tt -j 2``:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - ``logic.failures``
     - 0
     - 18355 checks in each simulator
   * - ``logic.unknown_outputs``
     - 0
     - 294 samples
   * - ``flow.setup_slack_ns``
     - 12.947
     - slow, strobe to its output
   * - ``flow.hold_slack_ns``
     - 0.115
     - fast, between registers of the state
   * - ``flow.route_violations``
     - 0
     - 163 cells, 1224 um2

The logic bench takes about 25 s, most of it the Verilator build, and the
flow about 70 s. The planted fault ``tests/faults/half_in_trials.patch``
turns half on in the trials and off in the final cycle. In a copy with the
patch applied, the logic bench read 3840 failures.
