Crossings of the ranges
=======================

The four locked corners pair slow process with low supply and fast process with high supply. We also
ran each block's shortest bench at five corners where process, supply, temperature and the passives
cross the other way. ``make crossings`` runs them with ``signoff sim`` on crossings/crossings.toml, which
adds these corners to the sign-off configuration, and writes every figure to doc/crossings_figures.rst.
The hold and hysteresis benches simulate the extracted core, the others their block's schematic.

The figures below are from the run of ``make crossings`` at commit e5dc129 (about 20 CPU-minutes).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff 1.08 V 105 C
     - ff 1.32 V -40 C
     - ss 1.32 V -40 C
     - ss 1.08 V -40 C, bcs
     - ff 1.32 V 105 C, wcs
   * - hysteresis (mV)
     - 10 to 30
     - 18.9 to 19.2
     - 14.7 to 14.9
     - 15.4 to 15.7
     - 15.3 to 15.6
     - 18.9 to 19.2
   * - hold, held error (mV)
     - within 2
     - -0.18 to 0.16
     - -0.05 to 0.03
     - -0.50 to 0.48
     - -0.89 to 0.88
     - -1.20 to 1.17
   * - bootstrap_stress (V)
     - at most 1.6
     - 1.279
     - 1.577
     - 1.583
     - 1.311
     - 1.549
   * - formula_ratio
     - 0.9 to 1.1
     - 0.80 to 0.81, missed
     - 0.96
     - 0.98 to 0.99
     - 0.97 to 0.98
     - 0.80 to 0.81, missed
   * - mirror_swing (%)
     - at most 5
     - 3.4
     - 1.6
     - 2.0
     - 1.7
     - 3.9
   * - output_low (share of VDD)
     - at most 0.1
     - 0.0007
     - 0.00004
     - 0.000003
     - 0.000001
     - 0.0008
   * - output_high (share of VDD)
     - at least 0.9
     - 0.9996
     - 0.9998
     - 1.0000
     - 1.0000
     - 0.9994
   * - non_overlap_falling, non_overlap_rising (ns)
     - at least 2
     - 5.73, 5.61
     - 2.65, 2.58
     - 3.20, 3.10
     - 4.64, 4.48
     - 4.72, 4.64

Every block works at every crossing, and every row is met but one.

- formula_ratio is missed at both fast 105 C crossings, by the same amount as at fast_hot. The off side
  of the decision circuit conducts most at fast process and 105 C, whatever the supply and the passives.
  It is the row already on the pending list after three attempts, and no new case.
- bootstrap_stress comes within 17 mV of the kit's 1.6 V at ss 1.32 V -40 C and within 23 mV at ff
  1.32 V -40 C, where the locked corners gave at most 1.56 V (fast_hot) in the CI run of c684ded. Both are high
  supply and cold. No row is missed, but any change to the boost capacitor must be run here again.
- The held error is largest with the wcs passives at ff 1.32 V 105 C (1.2 mV), which leaves 0.8 mV.
- The switch bench's non-overlap at ff 1.32 V -40 C is 1.94 ns. That bench drives the switch from a
  non-overlap clock of its own made of kit gates, measures it at half the supply and carries no row. The
  clock generator's non-overlap, which the row holds, is 2.58 ns there.
- The input pair's least V_SD over the trip search is 114 mV at ff 1.32 V -40 C, the least of all the
  runs.

Power-on reset
--------------

The power-on reset came after that run, so its block bench (benches/por.sp) was run alone at the five
crossings with ``signoff sim`` at commit fdf6d9e (a few CPU-seconds each). It lets the preset sequence go
where the comparator works, and always before the fixture's 0.45 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff 1.08 V 105 C
     - ff 1.32 V -40 C
     - ss 1.32 V -40 C
     - ss 1.08 V -40 C, bcs
     - ff 1.32 V 105 C, wcs
   * - supply at release on a 100 us ramp (V)
     - 0.468
     - 0.849
     - 0.866
     - 0.879
     - 0.418
   * - release after a 100 ns ramp (ns)
     - 144
     - 113
     - 153
     - 263
     - 124
   * - reset current (nA)
     - 65
     - 34
     - 32
     - 32
     - 70

The release is highest at ss 1.08 V -40 C with bcs passives, 0.20 V under the supply, and lowest at fast
process and 105 C. At the locked fast_hot corner the comparator decided correctly at a fixed 0.40 V supply
in hand runs, and the reset there lets go at 0.42 V. The comparator's least supply was not run at the
crossings.
