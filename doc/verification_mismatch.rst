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

The THD's mean + 3 sigma must be at or below -30 dBc at every corner, and
the worst sample at the far temperature is compared with the peaking_drift,
bandwidth_drift and tail_drift rows. The run makes 155 trimmed runs (30
samples and one nominal run per corner), which took 86 minutes with six jobs
(``make mismatch MISMATCH_JOBS=6``) beside two jobs of other runs. The
command fails when a sample gives no value, or after it has written the
tables when the gain's mean +/-3 sigma leaves the window, the THD's mean +
3 sigma exceeds -30 dBc or a far-temperature figure misses its row.

.. begin mismatch

Run on 2026-12-25 with the drawn gain stages extracted and the other blocks on their schematics, by ``make mismatch``, which runs ``signoff sim signoff/hunpeak.toml trimmed --samples 30 --seed 7 -j 6``, with 30 samples per corner.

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
     - THD mean (dBc)
     - THD sigma (dB)
     - THD mean +3 sigma (dBc)
   * - tt
     - 14.00
     - 0.149
     - 13.55
     - 14.44
     - 13.1
     - 0.63
     - 11.2 to 15.0
     - -44.50
     - 0.919
     - -41.74
   * - slow_cold
     - 13.60
     - 0.158
     - 13.13
     - 14.08
     - 13.1
     - 0.48
     - 11.7 to 14.5
     - -34.05
     - 1.088
     - -30.79
   * - slow_cold_low_r
     - 13.85
     - 0.148
     - 13.40
     - 14.29
     - 9.0
     - 0.67
     - 7.0 to 11.0
     - -43.66
     - 1.055
     - -40.49
   * - slow_hot_low_r
     - 14.19
     - 0.142
     - 13.76
     - 14.61
     - 6.0
     - 0.96
     - 3.1 to 8.9
     - -53.58
     - 0.464
     - -52.19
   * - fast_hot
     - 14.38
     - 0.155
     - 13.91
     - 14.85
     - 13.4
     - 0.76
     - 11.1 to 15.7
     - -53.28
     - 0.786
     - -50.92

At every corner the mean +/-3 sigma of the gain lies within 12.5 to 15.5 dB. At every corner the mean +3 sigma of the THD lies at or below -30 dBc.

Each part is calibrated at the corner's own temperature and then moved to the far end of -40 to 85 C at its found code (both ends at tt). The worst sample of each corner reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest peaking (dB)
     - Lowest bandwidth (GHz)
     - Lowest tail VDS (mV)
   * - tt
     - 0.311
     - 1.566
     - 241.2
   * - slow_cold
     - 0.377
     - 1.368
     - 242.7
   * - slow_cold_low_r
     - 1.274
     - 1.901
     - 132.1
   * - slow_hot_low_r
     - 1.951
     - 2.143
     - 139.6
   * - fast_hot
     - 0.262
     - 1.929
     - 284.2

At the far temperature the worst sample misses tail headroom at slow_hot_low_r.

.. end mismatch

In the run above (a fresh clone of commit 4f7ca5f, ladder ratio 1.985) every
one of the 30 slow_cold samples meets the THD row, the worst at -30.20 dBc,
while CI's fixed seeds hold one sample at -29.87 dBc. The found codes at
slow_hot_low_r are 5 to 9. The command failed on the far temperature: five
of the 30 slow_hot_low_r samples, calibrated at 85 C and cooled to -40 C,
read 139.6 to 148.0 mV on stage 2's tails against the 150 mV of tail_drift,
and the worst peaking there is 1.95 dB against 2 dB. The slow_cold_low_r
tail figure at 85 C is not judged, because the tail headroom is set cold.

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
