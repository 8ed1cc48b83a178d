Layout
======

TAUSH is drawn as one macro, cell taush, that a chip places whole. It holds the drawn core (switches,
preamp, decision circuit and buffer), the clock generator, the bias mirror row and the power-on reset,
inside a VDD and VSS ring, with every pin on metal at its edge. layout/taush.tcl draws it in Magic from
the block scripts (layout/taush_core.tcl, layout/taush_clockgen.tcl, layout/taush_bias.tcl and
layout/taush_por.tcl), which place the kit's device generators and, for the clock generator and the reset,
the kit's standard cells from their GDS. ``make layout`` writes build/layout/taush.gds and its abstract,
build/layout/taush.lef, and the core alone as build/layout/taush_core.gds for its own sign-off.

.. image:: plots/taush_layout.png
   :width: 100%

The picture is made from the GDS by layout/plot_layout.py (``make layout-png``).

Floor plan
----------

The macro is 131.3 um by 98.4 um (12,920 um2), against an aim of 12,000 um2. The core keeps its own
coordinates, with the centre line of the two matched channels at x = 0.

- The clock generator (40.8 um by 7.0 um) sits over the core's clock bus, centred on the centre line. Its
  23 kit cells form one row, with the eight long-channel delay devices in a row above them, and the PH2
  half is the mirror image of the PH1 half.
- The bias mirror row (84.0 um by 6.7 um) sits under the core. Its 57 fingers of 0.25 um by 1 um share one
  diffusion, with the five diode fingers at the centre and every output split evenly to both sides, so a
  gradient along the row moves the diode and its outputs alike. Off dummy fingers fill the places where a
  drain contact would serve only one finger, and they are in the schematic. The EN switches and their
  inverter sit on the drain side.
- The power-on reset (20.7 um by 14.3 um) fills the empty corner right of the core's buffer. Its two MIM
  capacitors lie over its own devices.
- The ring runs 1 um lines of VDD inside VSS, Metal3 across the top and bottom and Metal4 up the sides. The
  core's VSS and VDD lines on its clock bus are taken out to it at both edges, the clock generator and the
  mirror row tap it at their ends, and the reset reaches it by two Metal4 straps down beside the mirror
  row.

Wiring between the blocks
-------------------------

Every net between the blocks is a few rectangles drawn by coordinate.

- The four clock phases leave the clock generator on Metal2, turn towards the centre line on Metal3 and
  drop on Metal4 onto their lines of the core's clock bus within 0.9 um of the centre, so the two switches
  see routes that differ by under 2 um of the 62 um to each.
- DECIDE, DECIDEB and PRESETB come down the centre line on Metal5 to their tracks in the core. On the way
  each crosses HS, the preamp tail and HR once, over the same width, above a VSS plate on Metal4 that
  covers them from the core's clock bus down past the input pair.
- TAIL, LP, LN and CASC leave the mirror row on Metal2, turn along the channel under the core on Metal4 and
  rise on Metal5. TAIL lands right of the end of the HS track, so it crosses neither held input, and LP and
  LN land on the ends of the mirror row's gate lines.
- EN comes down the left side outside the core to the mirror row and along the channel to the reset.
  ENABLE goes from the reset down to the channel, up the right side and over the clock generator, so no
  line from the reset crosses a held input.
- VSENSE and VREF leave their switch columns on TopMetal1 from the top plate of each input capacitor, which
  is the pin's own node, so they cross none of the switch's lanes.

No clock-rate line runs along HS, HR, VSENSE or VREF.

The table gives each net's wiring capacitance in Magic's C-only extraction of the macro at commit 7b00966
(build/extracted/taush.spice), summed to every other net, beside the same net's share inside the core's own
extraction. The rest, outside the core, is the route between the blocks with the wiring inside the block at
its other end, which the schematic's estimated wire loads of 9 fF a net stood for.

.. list-table::
   :header-rows: 1

   * - Net
     - Macro (fF)
     - Inside the core (fF)
     - Outside the core (fF)
     - Estimate it replaces (fF)
   * - PH1
     - 42.6
     - 40.0
     - 2.6
     - 9
   * - PH1B
     - 42.2
     - 39.9
     - 2.3
     - 9
   * - PH2
     - 41.8
     - 39.5
     - 2.3
     - 9
   * - PH2B
     - 28.7
     - 27.1
     - 1.7
     - 9
   * - DECIDE
     - 9.3
     - 3.0
     - 6.4
     - 9
   * - DECIDEB
     - 11.3
     - 4.3
     - 7.0
     - 9
   * - PRESETB
     - 17.8
     - 9.6
     - 8.2
     - 9
   * - TAIL
     - 27.4
     - 20.1
     - 7.3
     - 9
   * - LP
     - 28.5
     - 22.0
     - 6.5
     - 9
   * - LN
     - 29.3
     - 21.7
     - 7.6
     - 9
   * - CASC
     - 7.7
     - 4.1
     - 3.6
     - 9
   * - ENABLE
     - 37.2
     -
     - 37.2
     - 9

ENABLE is the only net over its estimate. It runs about 200 um around the core and changes only at power-up
and with EN, and it loads the reset's kit AND gate. HS and HR gain 0.6 and 0.7 fF in the macro (29.8 and
30.7 fF against 29.2 and 30.0 fF in the core), and DP and DN 0.6 and 0.2 fF. The macro's wiring sums to
779.2 fF, of which 437.5 fF is inside the core.

Pins
----

Positions are measured from the macro's lower left corner, along the edge that the pin is on.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - Position (um)
   * - VSENSE
     - left
     - TopMetal1, 1.64 um wide
     - 20.75 up
   * - VREF
     - right
     - TopMetal1, 1.64 um wide
     - 20.75 up
   * - EN
     - top
     - Metal4
     - 3.05 across
   * - CLK
     - top
     - Metal4
     - 54.37 across
   * - VDD
     - top
     - Metal4
     - 95.65 across
   * - VSS
     - all four
     - Metal3 across, Metal4 up the sides (the outer ring)
     - whole edge
   * - IBIAS
     - bottom
     - Metal2
     - 65.65 across
   * - OUT
     - bottom
     - Metal5
     - 73.35 across

The LEF (build/layout/taush.lef, written by Magic with ``lef write -hide``) gives each pin on its metal and
the rest of the macro as obstruction.

Sign-off of the macro
---------------------

``signoff run signoff/taush_macro.toml`` judges the drawn macro alone: zero DRC errors in the kit's KLayout
deck, an LVS match of the flattened layout against cells/taush.spice and its blocks, the C-only
extraction, the LEF check and one row, power at typical on the extraction. A planted fault swaps PH1 and
PH2 where they land on the core's clock bus and must fail its LVS. Every whole-detector bench of
signoff/taush.toml simulates the macro's extraction with its parallel fingers merged
(build/extracted/taush.merged.spice, 278 transistors into 181 instances) and its coupling capacitors under
10 aF dropped, 0.70 fF of its 779.2 fF in ``make extraction`` at commit 0cbdb56, which made the time step collapse (see the design failures).

The core
--------

The core (taush_core) holds the two sampling switches with their hold and boost capacitors, the preamp,
the decision circuit and the buffer. layout/taush_core.tcl draws it in Magic from the kit's device
generators and places every wire by coordinate.

.. image:: plots/taush_core_layout.png
   :width: 100%

Core floor plan
~~~~~~~~~~~~~~~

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
~~~~~~~~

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

Core wiring capacitance
~~~~~~~~~~~~~~~~~~~~~~~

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

Sign-off of the core
~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/taush_core.toml`` judges the drawn core alone. It ended SIGNOFF PASS at commit
e5dc129: zero DRC errors in the kit's KLayout deck, an LVS match, the C-only extraction, the hysteresis
row at typical, slow_cold and fast_hot on the extraction, and the planted fault that wires one input-pair
unit to the other side, which fails LVS.

The core's own configuration simulates Magic's extraction of the core with its parallel fingers merged
into one multi-finger instance each (layout/merge_parallel.py, ``make extraction``), which the sign-off
command matches with the schematic again before it simulates it, and the macro's extraction is merged the
same way. The merge leaves every capacitor as extracted and gives a
merged device the summed width and junction areas with ng fingers, as the schematic gives it. With ng
the kit's model draws the mismatch of the whole device once, as for the schematic.

Schematic against extracted core and macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic column is from ``signoff sim --schematic`` of every bench but offset at the four corners,
on a copy of commit 53337f6 whose benches name the core's inner nets as the schematic does
(xdut.xcore.xsense.gate in place of xdut.xcore.xsense_gate). The extracted core column is from the CI run
of commit c684ded, with the clock generator, mirror tree and reset as schematics around the core, and the
extracted macro column from the CI run of commit 0cbdb56. Offset was not run on the schematic, and the
macro's offset search resolves 0.25 mV where the core's resolved 0.1 mV. Each cell gives the least and
greatest value over the corners and both ends of the input range.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted core
     - Extracted macro
     - Worst corner of the macro
   * - hysteresis (mV)
     - 10 to 30
     - 14.7 to 22.4
     - 15.3 to 22.9
     - 15.3 to 23.0
     - slow_cold, VREF 0.40 V
   * - clock_to_output (ns)
     - at most 150
     - 53.1 to 81.6
     - 86.4 to 125.4
     - 88.9 to 129.5
     - slow_hot, VREF 0.15 V
   * - hold, held error (mV)
     - within 2
     - -0.31 to 0.31
     - -1.31 to 1.27
     - -1.25 to 1.31
     - fast_hot
   * - power at typical (uW)
     - at most 15
     - 9.93
     - 10.35
     - 10.45
     - typical
   * - ramp_rising, ramp_falling (edges)
     - exactly 1
     - 1, 1
     - 1, 1
     - 1, 1
     -
   * - function, enable_case, spike_case (errors)
     - 0
     - 0
     - 0
     - 0
     -
   * - startup (current ratio)
     - 0.9 to 1.1
     - 0.992 to 1.000
     - 1.000 to 1.031
     - 1.000 to 1.053
     - slow_cold
   * - bootstrap_stress (V)
     - at most 1.6
     - 1.252 to 1.530
     - 1.287 to 1.562
     - 1.291 to 1.567
     - fast_hot
   * - offset, trip midpoint (mV)
     - within 15
     - not run
     - -6.5 to 5.9
     - -7.3 to 6.3
     - fast_hot, VREF 0.15 V

The core's wiring adds 30 to 44 ns to clock to output, the most at slow_hot, and the macro's wiring about
4 ns more there, where the clock generator's own wiring delays its phases by about 2 ns. 20.5 ns of the
150 ns are left at slow_hot. The held error at fast_hot is within 0.04 mV of the core's, and the
hysteresis moves by 0.2 mV at most. The block benches (noise, formula, buffer, clockgen) simulate schematics
only and give the same figures in all three runs.
