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

The trimmed testbench is run with 30 mismatch samples at each of the five
corners, on seed 7, which differs from the fixed seeds of CI. Each sample
calibrates from power-up and reports the chain gain at 100 MHz and the found
code. The mean and sample sigma of each corner are taken over its 30 samples.
The mean +/-3 sigma of the gain must lie within the specification's 12.5 to
15.5 dB at every corner. Run it with:

.. code-block:: sh

   make mismatch

The run makes 155 trimmed runs (30 samples and one nominal run per corner),
which took about 58 minutes with six jobs (``MISMATCH`` set on the make
command line). The command fails when a sample gives
no value, or when the mean +/-3 sigma leaves the window after it has written
the table.

.. begin mismatch

Run on 2026-12-24 with the drawn gain stages extracted and the other blocks on their schematics, by ``make mismatch``, which runs ``signoff sim signoff/hunpeak.toml trimmed --samples 30 --seed 7 -j 6``, with 30 samples per corner.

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
     - 14.46
     - 0.160
     - 13.98
     - 14.94
     - 15.1
     - 0.63
     - 13.2 to 17.0
   * - slow_cold
     - 14.01
     - 0.182
     - 13.47
     - 14.56
     - 14.6
     - 0.57
     - 12.9 to 16.3
   * - slow_cold_low_r
     - 14.30
     - 0.150
     - 13.85
     - 14.75
     - 11.1
     - 0.61
     - 9.3 to 12.9
   * - slow_hot_low_r
     - 14.71
     - 0.151
     - 14.26
     - 15.16
     - 9.0
     - 0.98
     - 6.1 to 11.9
   * - fast_hot
     - 14.89
     - 0.180
     - 14.35
     - 15.42
     - 16.0
     - 0.87
     - 13.4 to 18.6

At every corner the mean +/-3 sigma of the gain lies within 12.5 to 15.5 dB.

.. end mismatch

Rounding of the found code
--------------------------

The calibration keeps a trial code when the replica's change across the step,
times the charge division at the comparator, is below the ladder's threshold.
The target of the replica's step gain is therefore the threshold over the
step, divided by the division (0.902 at tt, from the sampler testbench). The
sweep calibrates at tt without mismatch, then takes the replica's step gain
from the taps at every code from 0 to 31 with the half-LSB cell held off, and
at the found code with it on, in one transient of one trial a code. A copy of
the sequencer's table at rest, in which zero follows rst_n low, step follows
the clock pin and half is held low, stands in for the sequencer in the sweep. In the same run the comparator's input is sampled
just before each strobe, so you can compare each decision with what the
comparator saw. Run it with:

.. code-block:: sh

   make rounding-sweep

It takes about six minutes. The command prints the whole sweep and fails when the
found code plus half an LSB is not the nearest value to the target.

.. image:: rounding_sweep.png
   :alt: Replica step gain at every code with half off, the found code with half on, and the ladder target

.. begin rounding

Run on 2026-12-25 at tt, with the drawn gain stages extracted and the other blocks on their schematics, by ``make rounding-sweep``, without mismatch. The search found code 13. At the operating point the threshold (refp - refn) is 197.95 mV and the step 99.72 mV, so with the division of 0.902 the target is 2.2006 (6.851 dB).

.. list-table::
   :header-rows: 1

   * - Code
     - Half
     - Gain
     - Gain (dB)
     - From target (dB)
   * - 10
     - off
     - 2.1096
     - 6.484
     - -0.367
   * - 11
     - off
     - 2.1358
     - 6.591
     - -0.260
   * - 12
     - off
     - 2.1629
     - 6.701
     - -0.150
   * - 13
     - off
     - 2.1916
     - 6.815
     - -0.035
   * - 14
     - off
     - 2.2218
     - 6.934
     - +0.083
   * - 15
     - off
     - 2.2536
     - 7.058
     - +0.207
   * - 16
     - off
     - 2.2868
     - 7.185
     - +0.334
   * - 13
     - on
     - 2.2053
     - 6.869
     - +0.019

The target lies between codes 13 and 14 with half off, as the search decided. Code 13 with half on is the nearest value to the target (+0.019 dB).

The comparator saw the following at each decision of the same run, 0.2 ns before the strobe rises.

.. list-table::
   :header-rows: 1

   * - Trial code
     - xp - xn (mV)
     - refp - refn (mV)
     - Kept
   * - 16
     - 205.70
     - 198.33
     - no
   * - 8
     - 185.01
     - 198.15
     - yes
   * - 12
     - 194.27
     - 198.06
     - yes
   * - 14
     - 199.55
     - 197.99
     - no
   * - 13
     - 196.78
     - 197.96
     - yes

Every decision follows the sign of the sampled change less the threshold.

.. end rounding

In the run above the target sits between codes 13 and 14 with half off, as
the search decided, and code 13 with half on lies 0.019 dB per stage above it,
the nearest value. A decision taken within the comparator's resolution can
still miss the nearest code, and the bound that the design holds is not built
yet, so the item stays listed in ``signoff/pending``.
