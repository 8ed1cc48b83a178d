Layout of the core
==================

The core (taush_core) holds the two sampling switches with their hold and boost capacitors, the preamp,
the decision circuit and the buffer. layout/taush_core.tcl draws it in Magic from the kit's device
generators, places every wire by coordinate and writes build/layout/taush_core.gds (``make layout``).
The clock generator and the bias mirror tree stay schematic and are simulated as SPICE around the
extracted core.

.. image:: plots/taush_core_layout.png
   :width: 100%

The picture is made from the GDS by layout/plot_layout.py (``make layout-png``).

Floor plan
----------

The cell is 123.7 um by 78.4 um (9698.1 um2). The switch columns set its outline.

- The sense switch sits on the left and the reference switch, its mirror image, on the right. Each
  column holds the switch transistors and the bootstrap at the top, under the clock and supply lines that
  run across the cell, and the MIM capacitors below them.
- Each held node runs on its own Metal4 lane from its capacitor to the input pair, with a VSS lane
  between it and the input lane.
- The comparator stack sits on the centre line. From the bottom up: the buffer, the decision circuit, the
  mirror cascodes with their bias replica, the loads and 1:2 mirrors, the mirror switches with the
  equalizer in the middle, and the input pair.
- DP and DN each rise on one Metal4 line from the buffer inputs straight to the cascode drains.
- Every guard ring is tied to its net, and every port is labelled on metal in the top cell.

Matching
--------

- The two channels are mirror images about the centre line, so HS and HR see the same wiring (29.2 fF
  and 30.0 fF).
- The input pair is one row of eight 4 um by 1 um units with a dummy at each end, in the order
  P N N P N P P N, so both sides share one centroid.
- The mirror row holds the sense side's load at its left end and the reference side's at its right end,
  with the four mirror units between them interdigitated (N P N P). This keeps the mirror gate and output
  tracks to half the row, but the two sides' mirror centroids are one unit pitch apart.
- The decision circuit is two rows of 18 shared-drain fingers of 0.15 um by 1 um in one n-well and one
  ring. The lower row holds every DP drain, its finger pairs in the order A A B B B B B A A (A two diode
  fingers, B two cross-coupled fingers), and the upper row is its mirror image for DN. Both pairs have their
  centroid on the centre line in x. The two rows are 1.5 um apart in y, and that gradient is not
  cancelled.
- The preset clamp sits at one end of the DN row, and an off dummy of it at the far end of the DP row.

Wiring capacitance
------------------

From Magic's C-only extraction of commit e5dc129 (build/extracted/taush_core.spice), each net's wire
capacitance to every other net, summed.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Of which to the other side (fF)
   * - DP
     - 19.4
     - 5.5 to DN
   * - DN
     - 19.8
     -
   * - Mirror gate GP (xpre_gp)
     - 19.8
     - 4.6 to GN
   * - Mirror gate GN (xpre_gn)
     - 17.5
     -
   * - Mirror output SP (xpre_sp)
     - 7.3
     -
   * - Mirror output SN (xpre_sn)
     - 6.9
     -
   * - HS
     - 29.2
     - 0.3 to HR, 16.3 to VSS
   * - HR
     - 30.0
     - 17.4 to VSS
   * - Whole cell
     - 437.5
     -

The mirror gates miss our aim of 10 fF. Their tracks are 0.3 um apart along the mirror row, and the gate
poly of the mirror units is about 7 fF of each. About 6 fF of DP and of DN is in the gate heads that the
generator draws for every decision finger.

Sign-off
--------

``signoff run signoff/taush_core.toml`` judges the drawn core alone. It ended SIGNOFF PASS at commit
e5dc129: zero DRC errors in the kit's KLayout deck, an LVS match, the C-only extraction, the hysteresis
row at typical, slow_cold and fast_hot on the extraction, and the planted fault that wires one input-pair
unit to the other side, which fails LVS.

Both configurations simulate Magic's extraction with its parallel fingers merged into one multi-finger
instance each (layout/merge_parallel.py, ``make extraction``), which the sign-off command matches with
the schematic again before it simulates it. The merge leaves every capacitor as extracted and gives a
merged device the summed width and junction areas with ng fingers, as the schematic gives it. With ng
the kit's model draws the mismatch of the whole device once, as for the schematic.

Schematic against extraction
----------------------------

The schematic column is from ``signoff sim --schematic`` of every bench but offset at the four corners,
on a copy of commit 53337f6 whose benches name the core's inner nets as the schematic does
(xdut.xcore.xsense.gate in place of xdut.xcore.xsense_gate). The extraction column is from the CI run of
commit c684ded, which holds the same circuit and layout. Offset was not run on the schematic. Each cell
gives the least and greatest value over the corners and both ends of the input range.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extraction
     - Worst extracted corner
   * - hysteresis (mV)
     - 10 to 30
     - 14.7 to 22.4
     - 15.3 to 22.9
     - slow_cold, VREF 0.40 V
   * - clock_to_output (ns)
     - at most 150
     - 53.1 to 81.6
     - 86.4 to 125.4
     - slow_hot, VREF 0.15 V
   * - hold, held error (mV)
     - within 2
     - -0.31 to 0.31
     - -1.31 to 1.27
     - fast_hot
   * - power at typical (uW)
     - at most 15
     - 9.93
     - 10.35
     - typical
   * - ramp_rising, ramp_falling (edges)
     - exactly 1
     - 1, 1
     - 1, 1
     -
   * - function, enable_case, spike_case (errors)
     - 0
     - 0
     - 0
     -
   * - startup (current ratio)
     - 0.9 to 1.1
     - 0.992 to 1.000
     - 1.000 to 1.031
     - slow_cold
   * - bootstrap_stress (V)
     - at most 1.6
     - 1.252 to 1.530
     - 1.287 to 1.562
     - fast_hot
   * - offset, trip midpoint (mV)
     - within 15
     - not run
     - -6.5 to 5.9
     - fast_hot, VREF 0.15 V

The wiring adds 30 to 44 ns to clock to output, the most at slow_hot, where 24.6 ns of the 150 ns are
left. The held error grows at every corner, the most at fast_hot (from 0.31 to 1.31 mV), and leaves
0.69 mV. The hysteresis moves by 0.7 mV at most. The block benches
(noise, formula, buffer, clockgen) simulate schematics only and give the same figures in both runs.
