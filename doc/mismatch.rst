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
