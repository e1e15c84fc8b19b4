Mismatch budget
===============

The held output's mismatch sigma is set by a few devices of the core loop. To find
them, the mismatch bench was run with the kit's mismatch left on in one group of
devices and switched off (``mm_ok=0``) in every other device. ``scripts/mismatch_split.py``
writes the netlist copies and a configuration for each group, and each group was run
with ``signoff sim build/mismatch_split/GROUP/config.toml mismatch --corner tt
--samples 30``, on the seeds 1 to 30 that the mismatch row uses. The values of every
sample are in ``runs/mismatch_split_02529c4.csv``.

Contributions before the resize
-------------------------------

Circuit of commit 02529c4: npn array of 16 and 128 units at about 5 uA a branch,
input pair of four 40/5 um fingers a side, mirror load 11/15.5 um.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sigma at 27 C
   * - npn array
     - Q1 and Q2 units of pea_core
     - 6.31 mV
   * - core resistors and divider
     - R1a, R1b, R2, Ra, Rb and their dummies
     - 0.59 mV
   * - input pair
     - the eight PMOS fingers of pea_core
     - 2.51 mV
   * - pair load
     - the NMOS mirror of pea_amp
     - 3.75 mV
   * - rest of the amplifier
     - bias stack, leg, tail, second stage, clamps, detector, start-up cell
     - 0.06 mV
   * - switches and dummies
     - pea_sh
     - 0.01 mV
   * - buffer
     - pea_buf
     - 1.09 mV
   * - bias, reset and shifters
     - pea_bias, pea_por, pea_ls
     - 0.11 mV
   * - all devices
     - the mismatch row itself
     - 8.93 mV

The root sum of the groups is 7.9 mV against 8.93 mV with every device on, inside
the spread of a 30-sample estimate. An input offset of the pair appears about 10 times
larger at vbg: (1 + R1/R2) times the divider's gain, plus twice Ra over R2, because
the branch currents run through Ra. So the pair and its load, together 4.5 mV, matter
nearly as much as the npn array, and the rest of the circuit hardly at all. The buffer's
1.1 mV is small beside them, so its mirror was left as it is.

After the resize
----------------

The resized core (64 and 512 npn units at about 11 uA a branch, pair of four 56/7 um
fingers a side, load 56/7 um with 47 kohm of rppd under each device) gives 3.84 mV over
the same 30 seeds in ``signoff run`` at commit 8b8ac8c, which meets the 5 mV stretch goal
and the 10 mV row with 62 % margin. The groups were not run one at a time again,
because a sample of the resized core takes about six times as long.

On the way, three runs of the same bench were made before the core's turn-on was
repaired. There the old start-up follower let the loop sit near 0.55 V for up to 2 us
after turn-on, so a few seeds had not settled at their sample, and the sigma read high
(records in ``runs/mismatch_attempt1.csv`` to ``runs/mismatch_attempt3.csv``):

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Sigma, 30 seeds
   * - 1
     - resize, the amplifier's bias leg behind an RC filter, old start-up
     - 8.50 mV (one seed unsettled at its sample, 1202.8 mV)
   * - 2
     - resize without the filter, old start-up
     - 5.22 mV
   * - 3
     - as 2, pair and load at twice the gate area
     - 5.05 mV, core phase margin at fast 49.6 against 55.4 degrees
   * - final
     - as 2, with the repaired turn-on, commit 8b8ac8c
     - 3.84 mV

Spread of the temperature coefficient
-------------------------------------

The npn array's area error is a PTAT term, so it moves each part's TC as well as its
level. The tc bench was run once with 30 seeds at tt outside CI (``signoff sim
signoff/peahold.toml tc --corner tt --samples 30`` on a clean clone of commit 31be0b4,
values in ``runs/tc_30_seeds_31be0b4.csv``).

.. list-table::
   :header-rows: 1

   * - Core
     - Seeds
     - Box TC, lowest to highest
     - Mean
     - Standard deviation
   * - 16 and 128 units, from the review of the first landing
     - 16
     - 6.3 to 45.5 ppm/C
     - 21.6 ppm/C
     - 13.2 ppm/C
   * - 64 and 512 units
     - 30
     - 4.2 to 27.9 ppm/C
     - 10.1 ppm/C
     - 5.6 ppm/C

The nominal TC at tt on that commit is 11.3 ppm/C. Without mismatch the slow corner sits
higher (28.5 ppm/C in a ``signoff sim`` tc run of the resized core before the hold
filter), so a part there can come nearer the 60 ppm/C limit than these tt seeds show.
The model's yield covers it (doc/model.rst), with each part's TC drawn from its own
npn error over 10,000 parts.
