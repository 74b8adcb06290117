Verification outside CI
=======================

CI holds every row of the sign-off configuration at tt, slow_cold and
fast_hot. The records here come from make targets that you run by hand,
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
     - ``bench/crossings.toml``, eight block testbenches
     - block figures and rows at the four corner crossings
   * - ``make model-thd``, ``make model-compression``
     - ``signoff/hunpeak.toml``, ``model``, then ``bench/model_sweeps.py``
     - THD and gain compression of the fitted model at tt, slow_cold and fast_hot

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
run fails or a row is missed. The run below was made on 2026-12-24 with the
drawn gain stages extracted and every other block on its schematic. Every
block works at every crossing, and the only block row that is missed is
replica_cm_shift, which is open at the sign-off corners too. The rows, as
signoff printed them:

.. code-block:: text

   row bias_startup, met on the schematic: 0.878314 us (at most 2) at ss_cold; 4 values from 0.33599 to 0.87831
   row bias_stability, met on the schematic: 180 deg (at least 60) at ss_cold; 4 values from 180 to 180
   row bias_current, met on the schematic: 7.93021 uA (at least 5, at most 20) at ff_rc_high; 4 values from 7.9302 to 13.507
   row ladder_step, met on the schematic: 99.6735 mV (at least 99, at most 101) at ss_rc_low; 4 values from 99.674 to 99.757
   row ladder_ratio, met on the schematic: 2.09952 (at least 2.0895, at most 2.1105) at ff_hot_low_vdd; 4 values from 2.0995 to 2.1003
   row ladder_settling, met on the schematic: 0.00443552 dB (at most 0.02) at ff_rc_high; 4 values from 0.0010505 to 0.0044355
   row dac_monotonic, met on the schematic: 1 (at least 1) at ss_cold; 4 values from 1 to 1
   row replica_cm_shift, missed on the schematic: -0.510477 dB (at least -0.05, at most 0.05) at ff_rc_high; 4 values from -0.51048 to -0.11336, 4 outside
   row sampler_division, met on the schematic: 0.911348 (at least 0.88, at most 0.92) at ff_rc_high; 4 values from 0.89119 to 0.91135
   row load_copy, met on the schematic: 0.000242269 mV (at most 1) at ff_hot_low_vdd; 4 values from 0.00010387 to 0.00024227

The figures of each testbench:

==============  =========  ==============  =========  ==========
bias            ss_cold    ff_hot_low_vdd  ss_rc_low  ff_rc_high
==============  =========  ==============  =========  ==========
i_expected_ua   8.161      11.17           13.51      7.93
loop_gain_dc    0.5933     0.6145          0.6349     0.5877
loop_gain_peak  0.5933     0.6145          0.6349     0.5877
pm_deg          180        180             180        180
i_ref_ua        8.161      11.17           13.51      7.93
idd_ua          33.35      45.69           54.92      32.96
kick_mv         18.22      28.97           20.89      37.62
t_supply        1.1e-06    1.1e-06         1.1e-06    1.1e-06
t_start         1.978e-06  1.824e-06       1.805e-06  1.436e-06
start_us        0.8783     0.7239          0.7052     0.336
==============  =========  ==============  =========  ==========

==============  ========  ==============  =========  ==========
ladder          ss_cold   ff_hot_low_vdd  ss_rc_low  ff_rc_high
==============  ========  ==============  =========  ==========
z_vcm_kohm      10.57     11.58           9.276      12.76
z_refp_kohm     1.225     1.302           1.081      1.43
z_refn_kohm     8.446     8.988           7.412      9.909
z_rinp_kohm     14.92     3.843           3.853      3.586
vcm_v           0.7692    0.7694          0.7689     0.7696
refp_v          0.8725    0.8727          0.8721     0.8729
refn_v          0.6631    0.6633          0.6628     0.6634
threshold_mv    209.4     209.4           209.3      209.5
i_string_ua     51.57     48.17           58.77      43.7
low_before      -0.04986  -0.04987        -0.04984   -0.04988
high            0.04986   0.04987         0.04984    0.04988
low_after       -0.04986  -0.04987        -0.04984   -0.04988
step_mv         99.71     99.73           99.67      99.76
ratio           2.1       2.1             2.1        2.1
settle_rise_ns  14.38     3.48            2.84       3.94
settle_fall_ns  14.38     3.48            2.84       3.94
settle_ns       14.38     3.48            2.84       3.94
ratio_first     2.1       2.099           2.1        2.099
settle_db       0.003123  0.001283        0.00105    0.004436
==============  ========  ==============  =========  ==========

============  =========  ==============  =========  ==========
stage         ss_cold    ff_hot_low_vdd  ss_rc_low  ff_rc_high
============  =========  ==============  =========  ==========
tail_vds_mv   137.3      262.2           148        266.1
out_cm_v      0.9037     0.9112          0.919      1.05
load_vov_mv   206.7      352.9           335.2      250
idd_ma        2.136      3.044           3.528      2.18
stage1_ma     0.8364     1.197           1.377      0.8495
stage2_ma     0.8377     1.199           1.395      0.8677
replica_ma    0.2021     0.295           0.325      0.2099
dac_ma        0.2596     0.3532          0.4309     0.2531
replica_cm_v  0.9111     0.9161          0.9416     1.058
vbleed_v      0.309      0.4109          0.375      0.4979
gain_db       14.55      12.77           15.54      12.41
stage1_db     7.28       6.403           7.819      6.417
stage2_db     7.271      6.372           7.719      5.989
chain_max     15.17      13.18           16.29      12.46
bw_hz         1.716e+09  1.728e+09       1.882e+09  1.551e+09
input_cap_f   1.388e-13  1.331e-13       1.385e-13  1.342e-13
bw_ghz        1.716      1.728           1.882      1.551
peaking_db    0.6143     0.4091          0.7512     0.05007
input_cap_ff  138.8      133.1           138.5      134.2
============  =========  ==============  =========  ==========

==============  =========  ==============  =========  ==========
dac             ss_cold    ff_hot_low_vdd  ss_rc_low  ff_rc_high
==============  =========  ==============  =========  ==========
monotonic       1          1               1          1
span_low_pct    -18.43     -15.43          -16.81     -16.86
span_high_pct   43.44      27.88           30.08      40.2
min_step_db     0.08692    0.07734         0.08033    0.08242
max_step_db     0.292      0.1694          0.1669     0.3004
dac_lsb_ua      7.409      9.953           11.77      7.453
dac_offset_ua   8.005      11.26           13.49      8.017
half_lsb        0.4974     0.5014          0.5127     0.4852
vhigh           0.3049     0.4074          0.3666     0.4967
vback           0.5669     0.7864          0.7435     0.7974
upcross         3.25e-08   1.871e-08       4.074e-08  2.157e-08
downcross       9.792e-08  9.772e-08       9.349e-08  9.969e-08
settle_up_ns    27.45      13.66           35.69      16.52
settle_down_ns  42.87      42.67           38.44      44.64
==============  =========  ==============  =========  ==========

=======================  =======  ==============  =========  ==========
replica_cm               ss_cold  ff_hot_low_vdd  ss_rc_low  ff_rc_high
=======================  =======  ==============  =========  ==========
stage2_input_cm_v        0.904    0.9119          0.923      1.055
replica_cm_v             0.9134   0.9165          0.9332     1.061
replica_gain_db          7.509    6.499           7.989      6.554
replica_gain_stagecm_db  7.394    6.386           7.735      6.044
cm_shift_db              -0.1157  -0.1134         -0.2546    -0.5105
replica_ac_db            7.327    6.444           7.917      6.44
stage2_db                7.271    6.373           7.719      5.99
replica_vs_stage2_db     0.0555   0.0714          0.198      0.4502
=======================  =======  ==============  =========  ==========

===================  =========  ==============  =========  ==========
comparator           ss_cold    ff_hot_low_vdd  ss_rc_low  ff_rc_high
===================  =========  ==============  =========  ==========
trip_in_mv           250.1      249.2           252.9      247.2
offset_mv            0.1817     -0.0008101      0.1225     0.01706
offset_dc_mv         1.344      1.133           1.266      1.185
decision_ns          4.26       3.38            3.64       3
supply_ua            24.26      30.7            29.72      34.08
balance_in_mv        234.2      233.4           236.7      231.5
decided_high         1          1               1          1
resolve_ns           4.32       3.4             3.68       3.02
kickback_mv          -0.01187   -0.06834        -0.01801   -0.02451
kickback_strobe_mv   -11.55     -21.96          -20.77     -22.29
kick_xp_mv           -0.3666    -0.5829         -0.471     -0.5437
kick_xp_strobe_mv    -15.58     -28.85          -26.49     -30.26
kick_xn_mv           -0.3577    -0.516          -0.4571    -0.5254
kick_xn_strobe_mv    -4.021     -6.891          -5.716     -7.968
kick_ref_mv          -0.004276  -0.006689       -0.007025  -0.003398
kick_ref_strobe_mv   -0.4253    -0.8133         -0.7399    -0.8612
kick_refp_mv         -0.03275   -0.05523        -0.04522   -0.04885
kick_refp_strobe_mv  -1.361     -2.522          -2.211     -2.762
kick_refn_mv         -0.02847   -0.04854        -0.03819   -0.04545
kick_refn_strobe_mv  -0.9356    -1.708          -1.471     -1.901
===================  =========  ==============  =========  ==========

================  ========  ==============  =========  ==========
sampler           ss_cold   ff_hot_low_vdd  ss_rc_low  ff_rc_high
================  ========  ==============  =========  ==========
division          0.9013    0.9037          0.8912     0.9113
c_ff              1962      1962            1732       2207
cp_ff             214.8     209.1           211.4      214.7
inject_mv         0.01877   -0.01721        0.02018    -0.003
inject_cm_mv      -0.4095   0.3335          -0.3953    -0.01238
reset_residue_mv  0.001141  0.0003598       0.0008613  0.0003325
================  ========  ==============  =========  ==========

===============  =========  ==============  =========  ==========
load             ss_cold    ff_hot_low_vdd  ss_rc_low  ff_rc_high
===============  =========  ==============  =========  ==========
load_current_ua  243.4      359             397.3      253.1
copy_vgs_mv      0.0001079  0.0002423       0.0001159  0.0001039
gate_r_ohm       1589       1538            1535       1345
load_cgs_ff      34.85      34.83           35.62      34.14
load_l_nh        18.71      18.48           17.77      14.83
load_q           0.1192     0.1098          0.1182     0.08517
zin_l_nh         19.93      20.97           18.61      17.02
zin_q            0.1236     0.1225          0.1211     0.096
===============  =========  ==============  =========  ==========

The whole circuit was also run at the crossings, once each and without
mismatch::

   signoff sim bench/crossings.toml trimmed --corner ss_cold,ff_hot_low_vdd,ss_rc_low,ff_rc_high --samples 0 -j 4

.. list-table:: Whole circuit at the crossings, calibrated from power-up
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - ss_cold
     - ff_hot_low_vdd
     - ss_rc_low
     - ff_rc_high
   * - ``trimmed.found_code``
     - 15
     - 22
     - 11
     - 20
   * - ``trimmed.gain_db`` (dB)
     - 14.394
     - 14.236
     - 14.629
     - 13.576
   * - ``trimmed.bw_ghz`` (GHz)
     - 1.6987
     - 1.4461
     - 1.9796
     - 1.3433
   * - ``trimmed.peaking_db`` (dB)
     - 0.624
     - 0.058
     - 1.073
     - 0.000
   * - ``trimmed.thd_dbc`` (dBc)
     - -39.81
     - -46.02
     - -53.62
     - -39.90
   * - ``trimmed.noise_nv`` (nV/rtHz)
     - 4.470
     - 6.106
     - 4.948
     - 5.531
   * - ``trimmed.tail_vds_mv`` (mV)
     - 158.6
     - 284.8
     - 164.0
     - 289.4
   * - ``trimmed.replica_vs_main_db`` (dB)
     - -0.129
     - -0.087
     - -0.240
     - 0.152
   * - ``trimmed.gain_drift_db`` (dB)
     - 14.775
     - 14.588
     - 14.121 and 15.292
     - 13.734 and 13.293
   * - ``trimmed.drift_db`` (dB)
     - 0.381
     - -0.352
     - 1.172
     - -0.440
   * - ``trimmed.span_low``
     - 0.8272
     - 0.7739
     - 0.8883
     - 0.7761
   * - ``trimmed.span_high``
     - 1.4720
     - 1.1758
     - 1.3944
     - 1.3231

Calibration brings the gain to within 0.65 dB of 14 dB at every crossing,
with found codes from 11 to 22. Bandwidth, peaking, THD, noise and the tail
headroom hold at every crossing. Three project rows are missed where process
and passives part (the rows at tt only are judged here at every crossing):

- gain_tempco: the gain at the found code rises by 1.17 dB from -40 C to
  85 C at ``ss_rc_low`` and falls by 0.44 dB at ``ff_rc_high``, against
  0.4 dB. The degeneration is half high-poly and half triode nfet, and the
  drift is flat only while the two keep their ratio. Low poly resistance
  gives the poly the larger share, and its small temperature coefficient lets
  the gain rise with temperature as in the first build. After calibration at
  27 C the gain at ``ss_rc_low`` reads 14.12 dB at -40 C and 15.29 dB at 85 C,
  inside the gain window with 0.21 dB to spare.
- replica_match: -0.24 dB at ``ss_rc_low``, +0.15 dB at ``ff_rc_high`` and
  -0.13 dB at ``ss_cold``, against 0.1 dB, through the replica's
  vdd-referred triode units and its fixed input CM.
- span_low and span_high, which are missed at tt too.

These cases stand in ``signoff/pending``. A degeneration of one element type
with the right temperature coefficient, such as triode units whose gates are
referred to the stage's source, would remove both, and is the planned fix.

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
