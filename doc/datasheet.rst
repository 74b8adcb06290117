hunpeak datasheet
=================

hunpeak is a self-calibrating linear post-amplifier for the receive path of a
1.25 Gb/s optical link on SKY130. Two degenerated ``nfet_01v8_lvt`` stages
with gyrator-C active-inductor loads give 14 dB of differential gain over
0.9 GHz without spiral inductors. At start-up a quarter-scale replica of the
output stage is calibrated against a ratio of two divisions of vref, and the
5-bit code that the search finds sets the load bleed currents of both main
stages. The gain then holds over process, 1.71 to 1.89 V and -40 to 85 C.

.. code-block:: text

    inp/inn (CM = vref) ──> gain_stage ──> gain_stage ──> outp/outn (100 fF each)
                             ^ vbleed       ^ vbleed
    bias_ref ─ nbias, pbias ─> trim_dac ─ vbleed ──────┐
                                 ^ code[4:0], half     v
    vref ─> cal_ladder ─ step taps ─> replica_input ─> replica_stage ─> cds_sampler ─> comparator ─ cmp ─┐
               ^ step   └─ threshold taps, vcm ─────────────────────────────^ ^ zero       ^ strobe       │
    clk, rst_n, man, man_code[4:0] ──> sar_cal ─ code, half, step, zero, strobe, done ───┘

The blocks are transistor netlists of the SKY130A PDK. ``sar_cal`` is
SystemVerilog, and every logic output reaches the analog blocks through a kit
standard cell. A higher code draws more bleed current beside each load, which
lowers the load's gm and raises the gain. About half of each stage's
degeneration is triode nfet units, whose resistance follows 1/gm of the
transistors over temperature, so the gain at a fixed code drifts little.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - inp, inn
     - input
     - differential input, common mode vref - 10 mV to vref + 50 mV (section Input common mode)
   * - outp, outn
     - output
     - differential output, 100 fF each, the load at which bandwidth and
       peaking are specified; a lighter load raises the peaking, which
       exceeds 2 dB with no load at the low-resistor corners
   * - vref
     - input
     - 0.9 V reference, which sources the calibration ladder's current
       (about 50 uA, see Reference)
   * - clk
     - input
     - 20 MHz calibration clock
   * - rst_n
     - input
     - active-low reset, released at least 2 us after vdd and vref settle
   * - man
     - input
     - high selects the manual code, and no calibration runs
   * - man_code[4:0]
     - input
     - manual trim code
   * - done
     - output
     - high once calibration has finished, low in manual mode
   * - code[4:0]
     - output
     - the applied trim code

The link and trimmed testbenches drive inp and inn through 50 ohm per side,
and vref, clk and rst_n through 50 ohm, with 100 ps edges on clk and rst_n.

Modes
-----

With man low the part calibrates itself after each release of rst_n. The
sequencer waits 4 cycles and then makes five decisions, MSB first, three
cycles each. In the first cycle of a decision the trial code is applied with
the half-LSB cell off and the sampling nodes held at vcm, while ``zero``
closes the replica on itself through its input switches and shorts the ladder
taps, so the replica's gates settle at its own output CM, which is stage 2's
input CM. In the second ``zero`` falls and the replica takes the low step
through its coupling capacitors. In the third the sampling nodes are released
as step rises, the ladder's 100 mV step follows a delay gate later, the
sampling capacitors take the replica's change across it, and the comparator
decides on the falling clock edge. A high comparator output at the next rising edge
means that the trial gain is too high, and the bit is cleared. A last cycle
applies the found code with the half-LSB cell on and raises done. The code is
held until the next reset.

With man high the applied code is man_code with the half-LSB cell on, code
follows man_code without waiting for a clock edge, and done stays low. Use it
for a fixed gain or to freeze the code for a measurement. Change man only
while rst_n is low. The sequencer holds its search cleared while man is high,
so a fall of man with rst_n high starts a new search, which the logic
testbench checks.

Start-up
--------

Power the part up in this order:

1. Apply vdd. The reference starts within 0.84 us of the supply reaching
   90 % of its final value, at every corner and on every supply ramp from
   1 us to 10 ms (see Reference).
2. Apply vref (0.9 V). vref may rise together with vdd.
3. Run clk and hold rst_n low. Release rst_n at least 2 us after vdd and
   vref have reached their final values.
4. Wait for done, which rises on the 20th rising clock edge after rst_n rises
   (1 us at 20 MHz).

With vref rising together with vdd and rst_n at its minimum delay, the
ladder's threshold-to-step ratio at the first decision lies within
0.0025 dB per stage of its value with vref held from time zero, and the found
code was the same in all 16 samples of the power_up testbench (8 at tt and 8
at slow_cold, CI run of commit 913ceb9).

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 46 24 30

   * - Parameter
     - Value
     - Source
   * - clk frequency
     - 20 MHz
     - calibration testbenches
   * - rst_n rise after vdd and vref settle
     - at least 2 us
     - requirement
   * - rst_n rise to the first (MSB) strobe
     - falling clk edge after the 7th rising edge
     - ``rtl/sar_cal.sv``
   * - rst_n rise to done
     - 20 rising edges of clk
     - ``rtl/sar_cal.sv``
   * - rst_n rise to done, measured
     - 19.505 cycles (worst, slow_cold)
     - calibration row, ``link``
   * - strobe (falling clk edge) to comparator decision
     - 3.08 to 3.56 ns at tt, 30 samples
     - ``comparator``, decision_ns
   * - time left for the decision
     - 25 ns (half a cycle)
     - ``rtl/sar_cal.sv``

In the link testbench rst_n rises 25 ns before a rising clock edge, so the
first strobe comes 0.35 us after rst_n, and the measured count is 19.5 cycles
and not 20. The decision time comes from the CI run of commit 3a73059, before the ladder ratio moved to 1.985.

Characteristics
---------------

Unless a table says otherwise, the figures come from the CI run of commit
913ceb9 on 2026-12-25, made by ``.ci/run`` in a clean clone, which runs ``signoff run
signoff/hunpeak.toml`` and ``signoff run signoff/gain_stage.toml`` through
``make test``. In every testbench that holds them, both gain stages are the
extracted layout of ``layout/gain_stage.tcl`` (Magic, capacitance only), and
every other block is its transistor schematic with junction areas, well
junctions and estimated wire loads. ``sar_cal`` runs in ngspice's
``d_cosim``. The tables say "extracted stages" for such rows and "schematic"
where the testbench holds no gain stage. Note that signoff's own table prints
"on the schematic" for every row of ``signoff/hunpeak.toml``, whatever the
gain stage's netlist.

.. list-table:: Corners
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - slow_cold_low_r
     - ss
     - 1.71 V
     - -40 C
     - low R, high C
   * - slow_hot_low_r
     - ss
     - 1.71 V
     - 85 C
     - low
   * - fast_hot
     - ff
     - 1.89 V
     - 85 C
     - low

A row with samples is judged on every mismatch sample, with signoff's fixed
seeds. A figure is the worst over the corners and samples unless a range is
given.

.. list-table:: Specification rows, ``signoff/hunpeak.toml``, CI run of commit 913ceb9
   :header-rows: 1
   :widths: 16 22 18 14 14 10 6

   * - Row
     - Limit
     - Figure
     - Corner
     - Netlist
     - Testbench
     - Status
   * - gain
     - 12.5 to 15.5 dB, 8 samples per corner
     - 13.355 to 14.450 dB
     - all, worst slow_cold sample 8
     - extracted stages
     - ``trimmed``
     - met
   * - bandwidth
     - at least 0.9 GHz, 8 samples per corner
     - 1.452 GHz
     - slow_cold sample 6
     - extracted stages
     - ``trimmed``
     - met
   * - peaking
     - at most 2.0 dB, 100 fF per output, 8 samples per corner
     - 1.631 dB
     - slow_cold_low_r sample 8
     - extracted stages
     - ``trimmed``
     - met
   * - thd
     - at most -30 dBc at 300 mVppd out, 150 MHz, 8 samples per corner
     - -29.87 dBc
     - slow_cold sample 7
     - extracted stages
     - ``trimmed``
     - not met
   * - noise
     - at most 12 nV/rtHz at 500 MHz
     - 5.262 nV/rtHz
     - slow_hot_low_r
     - extracted stages
     - ``trimmed``
     - met
   * - noise_typ (stretch)
     - at most 8 nV/rtHz at tt
     - 4.784 nV/rtHz
     - tt
     - extracted stages
     - ``trimmed``
     - met
   * - tail_headroom
     - at least 150 mV at slow_cold and slow_cold_low_r, 8 samples
     - 160.0 mV
     - slow_cold_low_r sample 2
     - extracted stages
     - ``trimmed``
     - met
   * - calibration
     - at most 40 cycles
     - 19.505 cycles
     - every corner
     - extracted stages
     - ``link``
     - met
   * - power
     - at most 11 mW at tt
     - 4.716 mW
     - tt
     - extracted stages
     - ``link``
     - met
   * - function_tt
     - eye at least 11.5 dB at tt
     - 14.018 dB
     - tt
     - extracted stages
     - ``link``
     - met
   * - function
     - eye at least 11.5 dB
     - 13.721 dB
     - slow_cold
     - extracted stages
     - ``link``
     - met
   * - comparator_offset
     - sigma at most 2 mV, 30 samples
     - 0.882 mV
     - tt
     - schematic
     - ``comparator``
     - met
   * - bias_startup
     - at most 2 us
     - 0.902 us
     - slow_cold_low_r
     - schematic
     - ``bias``
     - met
   * - bias_stability
     - at least 60 deg
     - 180 deg (loop gain below unity)
     - every corner
     - schematic
     - ``bias``
     - met
   * - input_offset (stretch)
     - reported, sigma of 30 samples
     - 2.417 mV
     - tt
     - extracted stages
     - ``offset``
     - reported
   * - stage_area (stretch)
     - reported
     - 3375 um2
     - none
     - layout
     - layout
     - reported
   * - model_agreement
     - at most 0.5 dB
     - 0.021 dB (0.007 to 0.021)
     - slow_cold_low_r
     - model
     - ``model``
     - met
   * - p1db (stretch)
     - at least 500 mVppd
     - 1163 mVppd (1163 to 1584)
     - slow_cold
     - model
     - ``model``
     - met
   * - logic_bench
     - 0 failures
     - 0 of 18355 checks in each simulator
     - tt
     - RTL, Verilator and Icarus
     - ``logic``
     - met
   * - logic_reset
     - 0 unknown outputs
     - 0 of 10 lines, 294 samples
     - tt
     - RTL, Icarus
     - ``logic``
     - met
   * - flow_setup
     - slack at least 0 ns
     - 12.947 ns (slow)
     - slow and fast, 5 % derate
     - routed layout, OpenRCX parasitics
     - ``flow``
     - met
   * - flow_hold
     - slack at least 0 ns
     - 0.115 ns (fast)
     - slow and fast, 5 % derate
     - routed layout, OpenRCX parasitics
     - ``flow``
     - met
   * - flow_route
     - 0 violations
     - 0 (163 cells, 1224 um2)
     - tt
     - routed layout
     - ``flow``
     - met

The input offset is taken before trim at code 16. Calibration does not
correct it, because the search measures the replica, not the main stages. The noise row is a ``.noise`` analysis
with the code frozen. With the gain stages on their schematic it reads
5.530 nV/rtHz at fast_hot (Verification outside CI, section Extracted stages
against the schematic).

.. list-table:: Drawn gain stage, ``signoff/gain_stage.toml``, CI run of commit 913ceb9
   :header-rows: 1
   :widths: 16 30 24 14 16

   * - Row
     - Limit
     - Figure
     - Corner
     - Netlist
   * - drc
     - no violation
     - no violation
     - none
     - layout
   * - lvs
     - match
     - 80 devices and 11 ports match
     - none
     - layout against schematic
   * - bandwidth
     - at least 0.9 GHz, two drawn stages at code 26, 100 fF per output
     - 1.517 GHz
     - slow_cold
     - extracted, ``chain``

.. list-table:: Project rows, ``signoff/hunpeak.toml``, CI run of commit 913ceb9
   :header-rows: 1
   :widths: 18 28 20 14 12 8

   * - Row
     - Limit
     - Figure
     - Corner
     - Netlist
     - Status
   * - found_code
     - 4 to 26, 8 samples per corner
     - 4 to 14
     - all
     - extracted stages
     - met
   * - replica_match
     - -0.1 to 0.1 dB
     - -0.123 to 0.052 dB
     - all
     - extracted stages
     - not met
   * - coupling_division
     - 0.975 to 0.990
     - 0.9800 to 0.9842
     - all
     - schematic
     - met
   * - ladder_step
     - 99 to 101 mV
     - 99.66 to 99.75 mV
     - all
     - schematic
     - met
   * - ladder_ratio
     - 1.9751 to 1.9949 (1.985 within 0.5 %)
     - 1.9850 to 1.9851
     - all
     - schematic
     - met
   * - ladder_settling
     - at most 0.02 dB at the first decision
     - 0.0055 dB
     - slow_cold
     - schematic
     - met
   * - dac_monotonic
     - gain rises at every code step
     - monotonic
     - all
     - extracted stages
     - met
   * - replica_cm_shift
     - -0.05 to 0.05 dB
     - -0.023 to 0.018 dB
     - all
     - extracted stages
     - met
   * - sampler_division
     - 0.88 to 0.92
     - 0.890 to 0.911
     - all
     - schematic
     - met
   * - bias_current
     - 5 to 20 uA
     - 5.98 to 13.63 uA
     - all
     - schematic
     - met
   * - load_copy
     - at most 1 mV
     - 0.0002 mV
     - tt
     - extracted stages
     - met
   * - gain_drift
     - 12.5 to 15.5 dB at the far temperature, 8 samples
     - 12.808 to 14.844 dB
     - all, worst slow_hot_low_r sample 2
     - extracted stages
     - met
   * - gain_tempco
     - -0.4 to 0.4 dB from -40 C to 85 C, 8 samples
     - -0.053 to 1.025 dB
     - all, worst slow_hot_low_r sample 2
     - extracted stages
     - not met
   * - gain_centre
     - 13.5 to 14.5 dB, the nominal sample after calibration
     - 13.589 to 14.319 dB
     - all
     - extracted stages
     - met
   * - peaking_drift
     - at most 2.0 dB at the far temperature, 8 samples
     - 1.924 dB
     - slow_hot_low_r sample 2
     - extracted stages
     - met
   * - bandwidth_drift
     - at least 0.9 GHz at the far temperature, 8 samples
     - 1.403 GHz
     - slow_cold sample 6
     - extracted stages
     - met
   * - tail_drift
     - at least 150 mV at -40 C of a part calibrated at 85 C, 8 samples
     - 145.9 mV
     - slow_hot_low_r sample 2
     - extracted stages
     - not met
   * - replica_stage_match
     - -0.1 to 0.1 dB, the replica's small-signal gain less stage 2's at code 16
     - -0.022 to -0.007 dB
     - all
     - extracted stages
     - met
   * - span_low
     - code 0 at most 0.70 of the stage gain
     - 0.8693
     - tt
     - extracted stages
     - not met
   * - span_high
     - code 31 at least 1.30 of the stage gain
     - 1.4217
     - tt
     - extracted stages
     - met
   * - power_up_ratio
     - -0.02 to 0.02 dB, 8 samples
     - at most 0.0019 dB
     - tt and slow_cold
     - extracted stages
     - met
   * - model_gain
     - 12.5 to 15.5 dB, the model at the found code
     - 13.58 to 14.31 dB
     - all
     - model
     - met

Five rows are not met:

- thd. The untrimmed input offset (2.42 mV sigma) leaves up to 34 mV at the
  output of a 3 sigma part, and the stages' curvature turns it into a second
  harmonic as large as the third, so one slow_cold sample reads -29.87 dBc
  (design notes, section Linearity under mismatch).
- tail_drift. A part calibrated at slow_hot_low_r finds codes 4 to 8, and
  cooled to -40 C two samples leave 145.9 and 147.8 mV on stage 2's tails
  (design notes, section Calibrated gain above the centre).
- replica_match. The replica is zeroed at stage 2's input CM, and
  replica_cm_shift holds at every corner, but the 100 mV step reads above the
  replica's small-signal gain, so fast_hot sits 0.02 dB outside 0.1 dB
  (design notes, section Replica step gain against the main stages).
- gain_tempco. The gain at the found code rises by up to 1.03 dB from -40 C
  to 85 C at the two low-resistor corners, while gain_drift holds there
  (design notes, section Triode degeneration referred to the source nodes).
- span_low. The stage gain follows the load current to a power of only 0.26
  to 0.35, so the linear DAC reaches 0.869 of the tt stage gain at code 0
  (design notes, section Trim span). The runs recorded here found codes
  4 to 14, so the short low end has not limited the calibrated gain.

Other runs of the link testbench in the same CI run give a supply power of
3.11 mW at slow_cold and 7.88 mW at fast_hot, with calibration running (CI run of commit 3a73059; the link testbench at the ladder ratio 1.985 reads 4.716 mW at tt).

Gain before and after trim
--------------------------

The gain before trim is the whole circuit in manual mode at code 16, the
centre of the code range, with the half-LSB cell on. ``make untrimmed`` runs
the untrimmed testbench (``bench/untrimmed.py``), which takes the frozen runs
of the trimmed testbench at code 16 without a calibration, at the five
corners and at the crossings, without mismatch. Both runs use the extracted
stages, and the gain is read at 100 MHz as in the gain row. The code-16
figures below come from ``make untrimmed`` in a fresh clone of commit 4f7ca5f.

.. list-table:: Chain gain at 100 MHz, extracted stages
   :header-rows: 1
   :widths: 20 16 12 16 20 16

   * - Corner
     - Code 16, nominal (dB)
     - Found code, nominal
     - After trim, nominal (dB)
     - After trim, 8 samples (dB)
     - Found code, 8 samples
   * - tt
     - 14.668
     - 13
     - 13.977
     - 13.669 to 14.033
     - 12 to 14
   * - slow_cold
     - 14.444
     - 13
     - 13.589
     - 13.355 to 13.654
     - 12 to 14
   * - slow_cold_low_r
     - 15.508
     - 9
     - 13.861
     - 13.554 to 13.994
     - 8 to 10
   * - slow_hot_low_r
     - 15.961
     - 6
     - 14.216
     - 13.833 to 14.348
     - 4 to 8
   * - fast_hot
     - 14.889
     - 13
     - 14.319
     - 14.053 to 14.450
     - 12 to 14

The found code and the gain after trim come from the CI run of commit
913ceb9, with the ladder ratio of 1.985. Code 16 gives 14.44 to 15.96 dB over
the five corners, and calibration brings the gain to 13.355 to 14.450 dB over their
8 samples and 13.59 to 14.32 dB at the nominal sample (the gain_centre row).
The low-resistor corners need the trim most, because they carry the most
reference current. At the corner crossings (Verification outside CI, section
Corner crossings) code 16 gives 13.27 to 15.99 dB, and the calibrated gain
lies within 13.37 to 14.35 dB:

.. list-table:: Chain gain at the crossings, extracted stages
   :header-rows: 1
   :widths: 30 22 16 32

   * - Corner
     - Code 16 (dB)
     - Found code
     - After trim (dB)
   * - ss_cold
     - 14.918
     - 12
     - 13.86
   * - ff_hot_low_vdd
     - 13.891
     - 16
     - 13.89
   * - ss_rc_low
     - 15.835
     - 9
     - 14.35
   * - ff_rc_high
     - 13.624
     - 16
     - 13.62
   * - ss_rc_low_cold_1v89
     - 15.674
     - 8
     - 13.8
   * - ss_rc_low_hot_1v89
     - 15.988
     - 7
     - 14.27
   * - ff_rc_high_cold_1v71
     - 13.367
     - 16
     - 13.37
   * - ff_rc_high_hot_1v71
     - 13.265
     - 18
     - 13.74
   * - ff_rc_high_cold_1v89
     - 13.615
     - 16
     - 13.62
   * - ff_rc_high_hot_1v89
     - 13.482
     - 17
     - 13.72

The code-16 column comes from ``make untrimmed``. The found code and the
gain after trim come from the crossings run recorded in Verification outside
CI, section Corner crossings.

Gain against temperature
------------------------

Calibration runs once, at start-up. The trimmed testbench then keeps the
found code and moves only the temperature to the far ends of -40 to 85 C, at
the corner's process and supply. slow_cold_low_r and slow_hot_low_r share
process, supply and passives' resistance and differ in temperature and
capacitors, so at code 16 they give the same two ends.

.. list-table:: Chain gain at 100 MHz at a fixed code, without mismatch, extracted stages
   :header-rows: 1
   :widths: 28 10 14 14 14 20

   * - Corner and code
     - Code
     - -40 C (dB)
     - 27 C (dB)
     - 85 C (dB)
     - 85 C less -40 C (dB)
   * - tt, found
     - 13
     - 13.737
     - 13.977
     - 13.932
     - 0.195
   * - slow_cold, found
     - 13
     - 13.589
     - not run
     - 13.559
     - -0.029
   * - slow_cold_low_r, found
     - 9
     - 13.861
     - not run
     - 14.729
     - 0.869
   * - slow_hot_low_r, found
     - 6
     - 13.251
     - not run
     - 14.216
     - 0.964
   * - fast_hot, found
     - 13
     - 13.964
     - not run
     - 14.319
     - 0.355
   * - tt, manual
     - 16
     - 14.537
     - 14.668
     - 14.563
     - 0.026
   * - slow_cold, manual
     - 16
     - 14.444
     - not run
     - 14.254
     - -0.190
   * - slow_cold_low_r, manual
     - 16
     - 15.508
     - not run
     - 15.961
     - 0.453
   * - slow_hot_low_r, manual
     - 16
     - 15.508
     - not run
     - 15.961
     - 0.453
   * - fast_hot, manual
     - 16
     - 14.653
     - not run
     - 14.889
     - 0.236

The found-code rows come from the CI run of commit 913ceb9 and the code-16
rows from ``make untrimmed``. Over the 8 mismatch samples of each corner in
the CI run, gain_drift (the gain at the far temperature) and gain_tempco
(85 C less -40 C) read:

.. list-table:: Far temperature, 8 samples per corner, CI run of commit 913ceb9, extracted stages
   :header-rows: 1
   :widths: 18 18 14 14 14 22

   * - Corner
     - gain_drift (dB)
     - gain_tempco (dB)
     - bandwidth (GHz)
     - peaking (dB)
     - lowest tail VDS (mV)
   * - tt
     - 13.425 to 14.000 (both ends)
     - 0.134 to 0.229
     - 1.604 to 1.930
     - 0.056 to 0.340
     - 242.5 to 287.9
   * - slow_cold
     - 13.349 to 13.641 (85 C)
     - -0.053 to 0.002
     - 1.403 to 1.548
     - 0.155 to 0.402
     - 244.4 to 251.6
   * - slow_cold_low_r
     - 14.511 to 14.844 (85 C)
     - 0.786 to 0.956
     - 1.932 to 2.025
     - 1.075 to 1.303
     - 134.0 to 161.1
   * - slow_hot_low_r
     - 12.808 to 13.452 (-40 C)
     - 0.877 to 1.025
     - 2.174 to 2.504
     - 1.326 to 1.924
     - 145.9 to 174.9
   * - fast_hot
     - 13.646 to 14.113 (-40 C)
     - 0.326 to 0.407
     - 2.007 to 2.256
     - 0.055 to 0.293
     - 285.9 to 292.8

The bandwidth, peaking and lowest tail VDS are read at the far temperature
in the same run. The peaking_drift (at most 2 dB) and bandwidth_drift (at
least 0.9 GHz) rows hold at every corner. tail_drift (at least 150 mV) is
judged at slow_hot_low_r alone, whose far end is the -40 C, 1.71 V case of
the tail headroom row, and it is missed there in two samples that find codes
4 and 5 (design notes, section Calibrated gain above the centre). The
slow_cold_low_r figure at 85 C is not judged, because the tail headroom is
set cold. gain_drift holds at every corner. gain_tempco is missed at the two
low-resistor corners, where the found code is lowest and the gain at a fixed
code rises by up to 1.03 dB from -40 C to 85 C (design notes, section Triode
degeneration referred to the source nodes). At the crossings with slow
transistors and low resistors it reads +0.54 to +0.58 dB (Verification
outside CI, section Corner crossings).

Loads
-----

Each side of each stage has a gyrator-C active-inductor load (an lvt nfet
whose gate is fed through a triode pfet) in a p-well of its own. The load
testbench probes a copy of a stage-1 load, written device by device, at the
stage-1 load current of a two-stage chain at code 16 with the half-LSB cell
off. Its VGS matches the extracted load's within 0.00025 mV (load_copy).
The L and Q at 500 MHz are those that the testbench's post script prints
(``python3 -m hunpeak.load``). Those at 1 GHz come from the same load.raw with
``python3 -m hunpeak.load RAW --at 1e9``. The model column takes L and Q from
the copy's gm, Cgs and gate resistance, as the testbench prints them.

.. list-table:: Load at code 16, CI run of commit 3a73059
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt
     -
     - slow_cold
     -
     - fast_hot
     -
   * - Load current (uA)
     - 284.9
     -
     - 185.8
     -
     - 426.9
     -
   * - Gate resistance (ohm), Cgs (fF)
     - 1149
     - 41.3
     - 1271
     - 40.9
     - 1054
     - 42.1
   * - L (nH) and Q from Zin at 500 MHz
     - 14.18
     - 0.092
     - 16.01
     - 0.097
     - 13.06
     - 0.093
   * - L (nH) and Q from Zin at 1 GHz
     - 12.11
     - 0.145
     - 12.99
     - 0.142
     - 11.65
     - 0.153
   * - L (nH) and Q from gm, Cgs and R at 500 MHz
     - 13.13
     - 0.087
     - 15.71
     - 0.098
     - 11.31
     - 0.081

.. figure:: load_zin.png
   :alt: Magnitude and phase of the load's Zin at tt, slow_cold and fast_hot

   Zin of the load copy at tt, slow_cold and fast_hot, from load.raw of the
   load testbench, CI run of commit 3a73059. The dotted line marks 500 MHz.

Frequency response and eye
--------------------------

.. figure:: gain_corners.png
   :alt: Chain gain against frequency at tt, slow_cold and fast_hot

   Chain gain at the found code, 100 fF per output, at tt, slow_cold and
   fast_hot, from frozen_ac.raw of the trimmed testbench, CI run of commit
   913ceb9, extracted stages. The dotted line marks 0.9 GHz.

.. figure:: eye_tt.png
   :alt: Eye diagram of the PRBS7 output at tt

   Differential output of the 1.25 Gb/s PRBS7 at 40 mVppd in, at tt, after
   calibration from power-up, from link.raw of the link testbench, CI run of
   commit 913ceb9, extracted stages. The traces are folded about the best
   sampling delay that ``hunpeak.link`` finds, and the arrow is the inner eye
   height that it reads.

.. figure:: gain_stage_layout.png
   :alt: Layout of the drawn gain stage

   The drawn gain stage (83.2 x 40.9 um), plotted from the layout by
   ``make layout-png``.

THD against output amplitude and gain compression against input level come
from the model's sweeps (``make model-thd`` and ``make model-compression``,
model fitted at commit e49ee80). Note that the model's THD at 300 mVppd is
4 to 17 dB below the transistors' (Verification outside CI, section Model
sweeps), so read THD from the thd row and use the model for compression and
large swings only.

.. figure:: model_thd.png
   :alt: Model THD against output amplitude at 150 MHz

   THD of a 150 MHz sine against differential output swing, model fitted at
   tt, slow_cold and fast_hot, ``make model-thd`` at commit e49ee80.

.. figure:: model_compression.png
   :alt: Model gain against input level at 150 MHz

   Gain at 150 MHz against differential input level, model fitted at the
   three corners, ``make model-compression`` at commit e49ee80. The 1 dB
   compression point at the output is 1346, 1226 and 1543 mVppd at tt,
   slow_cold and fast_hot.

Redraw the plots from a sign-off run with ``make datasheet-plots``.
``SIGNOFF_OUT`` names signoff's output folder for ``signoff/hunpeak.toml``
(``build/signoff/hunpeak`` by default), and ``DATASHEET_PLOTS`` lists the
plots, which are gain, eye and load until the model's sweeps exist. The
script fails when an input of a plot that was asked for is missing or cannot
be read.

Input common mode
-----------------

Every testbench drives the input common mode at vref, and stage 1's tails
follow it at about 0.92 mV per mV. ``make input-cm`` calibrates the chain at
slow_cold and slow_cold_low_r with the input CM moved from vref, then reads
the gain, the lowest tail VDS and the THD at the found code (nominal sample,
extracted stages, run of 2026-12-25 in a fresh clone of commit 4f7ca5f).

.. list-table:: Calibrated chain against the input CM, nominal sample
   :header-rows: 1
   :widths: 22 18 14 22 24

   * - Corner
     - CM from vref (mV)
     - Gain (dB)
     - Lowest tail VDS (mV)
     - THD (dBc)
   * - slow_cold
     - -50
     - 13.610
     - 157.5
     - -34.65
   * - slow_cold
     - +50
     - 13.583
     - 246.6
     - -34.71
   * - slow_cold_low_r
     - -50
     - 13.895
     - 136.9
     - -44.07
   * - slow_cold_low_r
     - -30
     - 13.876
     - 155.0
     - -44.10
   * - slow_cold_low_r
     - 0
     - 13.861
     - 169.2
     - -44.12
   * - slow_cold_low_r
     - +50
     - 13.849
     - 166.1
     - -44.15

Gain and THD move by less than 0.05 dB over vref ± 50 mV. The range is set by
stage 1's tails at slow_cold_low_r, which carries the most reference current.
At the nominal sample the tail headroom holds from vref - 30 mV to
vref + 50 mV, and above vref stage 2's own tail becomes the lowest. Under
mismatch the lowest of the 8 samples reads 160.0 mV at vref, 9 mV below the
nominal sample, so you must hold the input CM within vref - 10 mV and
vref + 50 mV for the tail headroom row to hold in every sample.

Mismatch
--------

The CI rows hold 8 samples per corner. ``make mismatch`` runs the trimmed
testbench with 30 samples per corner on seed 7, which differs from the fixed
seeds of CI. The figures below are those recorded in Trim verification,
section Gain spread under mismatch (run on 2026-12-25 in a fresh clone of
commit 4f7ca5f, ladder ratio 1.985, extracted stages).

.. list-table:: Calibrated gain and THD over 30 samples per corner, ``make mismatch``
   :header-rows: 1
   :widths: 18 13 13 18 14 12 12

   * - Corner
     - Gain mean (dB)
     - Gain sigma (dB)
     - Gain mean +/-3 sigma (dB)
     - THD mean + 3 sigma (dBc)
     - Code mean
     - Code sigma
   * - tt
     - 14.00
     - 0.149
     - 13.55 to 14.44
     - -41.74
     - 13.1
     - 0.63
   * - slow_cold
     - 13.60
     - 0.158
     - 13.13 to 14.08
     - -30.79
     - 13.1
     - 0.48
   * - slow_cold_low_r
     - 13.85
     - 0.148
     - 13.40 to 14.29
     - -40.49
     - 9.0
     - 0.67
   * - slow_hot_low_r
     - 14.19
     - 0.142
     - 13.76 to 14.61
     - -52.19
     - 6.0
     - 0.96
   * - fast_hot
     - 14.38
     - 0.155
     - 13.91 to 14.85
     - -50.92
     - 13.4
     - 0.76

The mean +/-3 sigma of the gain lies within 12.5 to 15.5 dB at every corner,
with 0.65 dB to spare at fast_hot and 0.63 dB at slow_cold, and the THD's mean
+ 3 sigma lies at or below -30 dBc at every corner (worst sample -30.20 dBc at
slow_cold). Five of the 30 slow_hot_low_r samples, cooled to -40 C at their
found codes, leave 139.6 to 148.0 mV on stage 2's tails, which is the open
tail_drift row.

The comparator's offset sigma is 0.88 mV and the input offset sigma
2.42 mV, both over 30 samples at tt in the CI run of commit 913ceb9.

Corner crossings
----------------

The crossings pair the ends of the specified ranges that the sign-off
corners keep apart: ss at 1.71 V and -40 C and ff at 1.71 V and 85 C with
typical passives, ss and ff at 27 C with the passives at the opposite corner,
and the same two at both ends of the supply and temperature ranges. Every
block works at every crossing, and calibration brings the gain to 13.90 to
14.98 dB, and 13.72 to 14.94 dB at the far temperature end. Three project
rows are missed there, which ``signoff/pending`` lists:

- gain_tempco, +0.58 dB at ``ss_rc_low`` and +0.54 to +0.58 dB at its
  1.89 V ends, against 0.4 dB.
- replica_match, +0.19 dB at ``ff_rc_high_cold_1v71``, +0.13 dB at
  ``ff_rc_high_cold_1v89`` and -0.13 dB at ``ss_rc_low_hot_1v89``, against
  0.1 dB.
- span_low and span_high, which are missed at tt too.

These figures are recorded in Verification outside CI, section Corner
crossings (``make crossings`` on 2026-12-24, gain stages extracted, no
mismatch).

Reference
---------

The beta-multiplier reference settles to 10.01 uA at tt, 6.72 uA at
slow_cold and 14.88 uA at fast_hot. Its loop gain peaks at DC at 0.58 to
0.64 and never reaches unity, so the loop has no unity-gain frequency
(``make bias-stability``, Verification outside CI, section Reference loop
stability). ``make bias-ramps`` raises the supply over ramps of
1 us to 10 ms. The start time is counted from the supply reaching 90 % of
its value, and 0 means that the reference follows the ramp. The figures are
recorded in Verification outside CI, section Reference start-up over supply
ramps (schematic).

.. list-table:: Reference start time (us), ``make bias-ramps``, schematic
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
   * - 100 us to 10 ms
     - 0
     - 0
     - 0

vref is an input that the ladder loads. Its three strings run from vref to
vss, so vref sources their current, and the source that drives vref must
supply it:

.. list-table:: Current sourced by vref, ladder testbench, CI run of commit 3a73059 (ladder ratio 2.05), schematic
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - slow_cold
     - slow_cold_low_r
     - slow_hot_low_r
     - fast_hot
   * - vref current (uA)
     - 49.9
     - 45.3
     - 60.4
     - 57.0
     - 56.4
