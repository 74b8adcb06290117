Trim verification
=================

hunpeak finds its trim code once, at start-up. The sequencer searches the
replica's gain across the ladder's 100 mV step, five decisions MSB first, with
the half-LSB cell off. It then applies the found code to both gain stages with
the half-LSB cell on. The runs below check the two things that the sign-off
rows cannot show in their few samples: how far the calibrated gain spreads
under mismatch, and whether the applied value, the found code plus half an
LSB, is the nearest value to the target that the ladder sets. Both are make
targets outside CI, and each run writes its own section below. The gain stages
are the extracted layout, and every other block is its schematic.

Gain spread under mismatch
--------------------------

The trimmed testbench is run with 30 mismatch samples at tt, slow_cold and
fast_hot, on seed 7, which differs from the fixed seeds of CI. Each sample
calibrates from power-up and reports the chain gain at 100 MHz and the found
code. The mean and sample sigma of each corner are taken over its 30 samples.
The mean +/-3 sigma of the gain must lie within the specification's 12.5 to
15.5 dB at every corner. Run it with:

.. code-block:: sh

   make mismatch

The run makes 93 trimmed runs (30 samples and one nominal run per corner),
which took about 19 minutes on 7 cores. The command fails when a sample gives
no value, or when the mean +/-3 sigma leaves the window after it has written
the table.

.. begin mismatch

Run on 2026-12-24 with the drawn gain stages extracted and the other blocks on their schematics, by ``make mismatch``, which runs ``signoff sim signoff/hunpeak.toml trimmed --samples 30 --seed 7 -j 7``, with 30 samples per corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain mean (dB)
     - Gain sigma (dB)
     - Gain mean -3 sigma (dB)
     - Gain mean +3 sigma (dB)
     - Code mean
     - Code sigma
     - Code mean +/-3 sigma
   * - tt
     - 14.10
     - 0.147
     - 13.66
     - 14.54
     - 16.4
     - 0.63
     - 14.6 to 18.3
   * - slow_cold
     - 13.88
     - 0.079
     - 13.65
     - 14.12
     - 15.0
     - 0.18
     - 14.4 to 15.5
   * - fast_hot
     - 14.30
     - 0.087
     - 14.04
     - 14.56
     - 17.8
     - 0.38
     - 16.7 to 19.0

At every corner the mean +/-3 sigma of the gain lies within 12.5 to 15.5 dB.

.. end mismatch

Rounding of the found code
--------------------------

The calibration keeps a trial code when the replica's change across the step,
times the charge division at the comparator, is below the ladder's threshold.
The target of the replica's step gain is therefore the threshold over the
step, divided by the division (0.902 at tt, from the sampler testbench). The
sweep calibrates at tt without mismatch, then takes the replica's step gain
from two operating points at every code from 0 to 31 with the half-LSB cell
held off, and at the found code with it on. A copy of the sequencer's table at
rest, in which step follows the clock pin and half is held low, stands in for
the sequencer in the sweep. In the same run the comparator's input is sampled
just before each strobe, so you can compare each decision with what the
comparator saw. Run it with:

.. code-block:: sh

   make rounding-sweep

It takes about 25 s. The command prints the whole sweep and fails when the
found code plus half an LSB is not the nearest value to the target.

.. image:: rounding_sweep.png
   :alt: Replica step gain at every code with half off, the found code with half on, and the ladder target

.. begin rounding

Run on 2026-12-24 at tt, with the drawn gain stages extracted and the other blocks on their schematics, by ``make rounding-sweep``, without mismatch. The search found code 17. At the operating point the threshold (refp - refn) is 209.41 mV and the step 99.72 mV, so with the division of 0.902 the target is 2.3282 (7.340 dB).

.. list-table::
   :header-rows: 1

   * - Code
     - Half
     - Gain
     - Gain (dB)
     - From target (dB)
   * - 14
     - off
     - 2.2215
     - 6.933
     - -0.407
   * - 15
     - off
     - 2.2558
     - 7.066
     - -0.274
   * - 16
     - off
     - 2.2918
     - 7.203
     - -0.137
   * - 17
     - off
     - 2.3305
     - 7.349
     - +0.009
   * - 18
     - off
     - 2.3718
     - 7.501
     - +0.161
   * - 19
     - off
     - 2.4162
     - 7.663
     - +0.322
   * - 20
     - off
     - 2.4632
     - 7.830
     - +0.489
   * - 17
     - on
     - 2.3492
     - 7.418
     - +0.078

The target lies between codes 16 and 17 with half off, so decisions exactly at this target would have given code 16, not 17. Code 17 with half on is not the nearest value to the target: it lies +0.078 dB from it, and code 17 with half off +0.009 dB.

The comparator saw the following at each decision of the same run, 0.2 ns before the strobe rises.

.. list-table::
   :header-rows: 1

   * - Trial code
     - xp - xn (mV)
     - refp - refn (mV)
     - Kept
   * - 16
     - 206.62
     - 209.80
     - yes
   * - 24
     - 243.27
     - 209.72
     - no
   * - 20
     - 221.61
     - 209.57
     - no
   * - 18
     - 213.20
     - 209.48
     - no
   * - 17
     - 209.43
     - 209.43
     - yes

Every decision follows the sign of the sampled change less the threshold.

.. end rounding

In the run above the target sits 0.009 dB below the replica's gain at code 17
with half off, and at that decision the sampled change equalled the threshold
to 0.01 mV, so the search kept code 17 on its boundary. The applied value then
lies 0.078 dB per stage above the target, where code 16 with half on would lie
about 0.064 dB below it. The miss stays listed in ``signoff/pending``.
