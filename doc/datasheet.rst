TAUSH datasheet
===============

TAUSH is a clocked threshold detector with built-in hysteresis for an industrial proximity-switch
interface, in IHP SG13G2 on sg13_lv devices. Once a microsecond it samples a sensor voltage and a
reference onto two matched 0.5 pF MIM capacitors, and a weak-inversion three-stage comparator decides.
OUT goes high once VSENSE - VREF has crossed the upper trip point and low once it has crossed the lower
one. The hysteresis is set by the width ratio of the cross-coupled pair to the diode pair of the decision
circuit, 10 units to 8, and rises with absolute temperature, from 15.3 mV at slow_cold (-40 C) to 23.0 mV
at slow_hot (105 C). It draws 10.45 uW at 1.2 V and 1 MS/s, both figures on the extracted macro in the
CI run of 0cbdb56, and runs from 1.08 to 1.32 V and -40 to 105 C.

Block diagram
-------------

::

                 PH1 PH1B PH2 PH2B DECIDE DECIDEB PRESETB
         CLK -->[taush_clockgen]<--ENABLE--[taush_por]<-- EN, IBIAS
                      |               |                 |                  |
                      v               v                 v                  v
    VSENSE -10k-->[taush_switch]--HS-->+-------------+  +---------------+  +--------------+
                                       |taush_preamp |=>|taush_decision |=>| taush_buffer |--> OUT
      VREF -10k-->[taush_switch]--HR-->+-------------+  +---------------+  +--------------+
                                             ^ tail 2 uA, keep-alive 2 x 0.1 uA
       IBIAS --->[taush_bias]----------------+
                 |<----------------------- taush_core ------------------------------->|
      |<------------------------------- taush, the drawn macro ------------------------------>|

Two bootstrapped switches track while CLK is high and hold from its falling edge. The PMOS-input preamp
drives the decision circuit through cascoded 1:2 NMOS mirrors, which connect to the preamp loads only in
hold, so a spike during track that is never sampled cannot change OUT. The decision circuit flips at the
upper or lower trip point according to its state, and a self-biased buffer with an inverter turns its
outputs into a rail-to-rail OUT. The whole detector is drawn as one macro of 131.3 um by 98.4 um, with
its pins on metal at its edges (doc/layout.rst gives their places), and its abstract (LEF) and xschem
symbol come with it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
     -
   * - VSS
     - ground
     - 0 V
     -
   * - VSENSE
     - analog in
     - 0.15 to 0.40 V through 10 kOhm
     - sensor
   * - VREF
     - analog in
     - 0.15 to 0.40 V through 10 kOhm
     - reference
   * - CLK
     - digital in
     - 1 MHz, 50 % duty
     - high tracks, the falling edge samples
   * - EN
     - digital in
     - VSS or VDD
     - high enables
   * - IBIAS
     - analog
     - 0.25 uA drawn out of the pin
     - feeds the mirror tree and the power-on reset from a diode-connected PMOS
   * - OUT
     - digital out
     - VSS to VDD
     - drives one sg13g2 flip-flop D input, which takes it on the rising CLK edge

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typical
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - VSENSE and VREF, each through 10 kOhm
     - 0.15
     -
     - 0.40
     - V
   * - Sample rate (CLK)
     -
     - 1
     -
     - MS/s
   * - Bias current drawn from IBIAS
     -
     - 0.25
     -
     - uA
   * - Supply ramp at power-up
     - 100 ns
     -
     - 100 us
     -

Operation
---------

The sample is taken on the falling edge of CLK. The decision is made in the hold phase that follows, and
OUT has settled before the next rising edge of CLK, when the host flip-flop takes it, for any sample at
least a few tens of microvolts past a trip point (see below). Clock to output is timed from the sampling
edge and stays under 150 ns for 5 mV of overdrive at every corner on the extracted macro.

With EN low both switches are open and the clock generator stops. The IBIAS branch and the power-on reset
still draw current, and so does leakage in the rest of the macro, which grows at the fast process and at
high temperature. A PMOS clamp holds the decision circuit in its low state from EN low until the end of
the first complete track phase after EN rises, so OUT stays low until a sample crosses the upper trip
point. While the clamp is on the mirror switches stay closed, so at release the decision circuit acts on
the sample just taken, and the buffer runs only once the clamp has let go.

A power-on reset (taush_por) holds the same sequence whatever EN does, until the supply can serve the
comparator. It compares a stack of one PMOS and one NMOS diode, fed from IBIAS, with a share of IBIAS, and
lets go at 0.42 V (fast_hot) to 0.88 V (slow_cold) of supply on a 100 us ramp, and 0.12 to 0.27 us after
the start of a 100 ns ramp, and it draws 32 to 70 nA (its block bench, benches/por.sp, run with ``signoff
sim`` at the four corners and the five crossings of doc/crossings.rst). On the reset's own drawn
extraction the same bench gave 0.44 to 0.89 V and 0.13 to 0.43 us (0.44 us at the crossing ss, 1.08 V,
-40 C, bcs passives), from a copy of the configuration that named that extraction, with ``signoff sim``
at the four corners and two crossings. The wiring and gate poly of the reset's long devices slow its
diode node. IBIAS must rise with the supply. Without it the reset's output is undefined.

Electrical characteristics
--------------------------

The table below is generated by doc/plots/datasheet_table.py (``make plots``) from one whole sign-off run
and from ``make curves``, both named in its first line. The minimum and maximum are taken over the four
locked corners (typical: tt, 1.2 V, 27 C; slow_cold: ss, 1.08 V, -40 C, wcs passives; fast_hot: ff,
1.32 V, 105 C, bcs passives; slow_hot: ss, 1.08 V, 105 C, wcs passives) and over both ends of the input
range. The typical column is the typical corner. The sign-off run takes the power bench at typical only,
so the enabled power and the current with EN low take their minimum and maximum at the other three corners
from the power sweep of ``make curves``, at slow_cold's and fast_hot's own temperatures, and at 105 C on
slow_cold's sweep for slow_hot, which has slow_cold's process, supply and passives. Netlist says what was
simulated: the extracted macro, the schematic alone for block benches, or the model. Mismatch runs at
typical, slow_cold and fast_hot only. The second table gives, at each of those corners, the least and
largest hysteresis of the 30 mismatch samples, since the decision units are 0.15 um2 each and their
mismatch moves each trip point.

.. include:: datasheet_figures.rst

Decision time near a trip point
-------------------------------

The decision circuit slows down as a sample approaches a trip point, like any regenerative latch. The model
bench measures the transistors' clock to output from 0.1 mV to 50 mV of overdrive at each corner, and the
model follows the law t = t_fixed + tau ln(1 + V_knee / V_od) fitted to it. OUT may still be moving when
the host flip-flop takes it 500 ns after the sampling edge only for a sample closer to a trip point than
the window given in the table above (the overdrive at which the fitted time reaches 500 ns). That window is
an extrapolation of the fit below the 0.1 mV that was simulated. It lies well inside the band of
uncertainty that the input noise sets (0.41 to 0.51 mV rms at the preamp), so such a sample is a toss-up
in any case, and a host that needs a clean level takes OUT through two flip-flops. The model's decision
time runs up to 11 % short of the transistors' at 0.3 mV (slow_cold, falling edge).

Curves
------

Each plot is drawn by doc/plots/plot_datasheet.py (``make plots``) from the run named in its caption, the CI
run of 0cbdb56. Held error and power come from ``make curves`` at the same commit, which runs the hold bench
over a 5 by 3 grid of the input range at the four corners and the power bench at -40, 27 and 105 C at
typical, slow_cold and fast_hot, outside CI. The layout picture is drawn from the GDS by ``make layout-png``.

.. image:: plots/hysteresis.png

.. image:: plots/clock_to_output.png

.. image:: plots/held_error.png

.. image:: plots/offset.png

.. image:: plots/power.png

.. image:: plots/taush_layout.png
   :width: 100%

Changes from the original design
--------------------------------

TAUSH carries its comparator from the three-stage precision comparator of "Design and Layout of a
Precision Comparator for a 1-bit/stage Pipeline ADC for High-Speed Camera Applications" (Afandi, Triawati
and Pertiwi), drawn in a 0.35 um process at 3.3 V, and its clock generator from "Simulation and Design
Analysis of a Non-Overlapping Clock Pulse Generator for a 1-bit/stage Pipeline ADC Using AMS 0.35 um CMOS
Technology" (Pertiwi and Afandi). Both are cited by translated title, since the originals are in
Indonesian.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Original
     - TAUSH
     - Reason
   * - 3.3 V supply, 0.35 um devices (comparator paper, section 2 and table 1)
     - 1.08 to 1.32 V, sg13_lv devices
     - The interface chip's kit and supply. sg13_lv devices allow 1.6 V on every terminal pair.
   * - Preamp with a gain of about 5 and a 30 uA tail, common mode near 1.65 V (section 2, figure 4)
     - PMOS input pair of four 4 um by 1 um units a side in its own n-well, 2 uA tail, NMOS diode loads in
       weak inversion, gain near 1
     - The inputs sit at 0.15 to 0.40 V, near ground, so the pair is PMOS as in the third circuit of
       section 3 (figure 13). The 15 uW budget leaves about 2 uA for the preamp. Offset is held by device
       area instead of gain.
   * - Decision circuit in strong inversion with beta_B above twice beta_A, about 40 mV of hysteresis from
       I_SS / g_m (section 2, figure 5)
     - PMOS diode and cross-coupled pairs of 0.15 um by 1 um units, 8 and 10, hysteresis from
       2 n U_T ln(W_B / W_A)
     - The row asks for 10 to 30 mV at every corner. In weak inversion the hysteresis follows absolute
       temperature and not the bias current, and the width ratio is re-centred for about 18 mV at typical.
   * - Preamp loads mirrored straight into the decision circuit (section 3, figure 13)
     - Cascoded 1:2 NMOS mirrors from a replica bias, a keep-alive of 0.1 uA into each load, and
       transmission gates that connect the mirrors only in hold
     - Plain mirrors changed their gain with drain voltage and moved the hysteresis. The keep-alive lets a
       side starved by a sample 250 mV away recover in time. The gates make the detector clocked, so an
       input spike during track cannot change OUT.
   * - No preset
     - A PMOS clamp on the decision circuit and a power-on reset
     - OUT must be low after EN rises and after every power-up until a sample crosses the upper trip point.
   * - Self-biased buffer and inverter sized for a switching point at 1.65 V (section 2, figure 6)
     - Self-biased complementary buffer with a long, narrow NMOS half, enabled by the preset
     - The low decision node sits at 0.58 to 1.02 V, and a buffer with equal halves read both states as low
       at fast_hot.
   * - No sampling front end
     - Two matched constant-VGS bootstrapped switches, each with a boost and a 0.5 pF hold capacitor
     - The detector samples once a microsecond. The boost near 0.85 VDD keeps every bootstrap device under
       1.6 V.
   * - Four-phase NAND and inverter clock generator at 80 MHz (clock paper, design section, figures 1 and 2)
     - Cross-coupled NAND pair with long-channel inverter delays at 1 MHz, two phases and their
       complements, EN gating and the preset sequence
     - The switches need only two phases, and the long delays give at least 2 ns of non-overlap at every
       corner.
   * - Layout of 125 um by 35 um in metal 1, metal 2 and poly (comparator paper, section 4, figure 15)
     - Macro of 131.3 um by 98.4 um, with a core of 123.7 um by 78.4 um that holds the four MIM capacitors,
       a common-centroid input pair and interdigitated mirrors and decision rows
     - The macro holds the switches, capacitors, clock generator, mirror tree and reset too, and matching
       sets the offset.

What was not verified
---------------------

- Noise is an estimate from .noise of the preamp into its decision load, because ngspice has no periodic
  noise analysis and its devices are silent in transient. It is integrated from 1 Hz, so flicker noise is
  in it, and the model treats it as independent from sample to sample.
- The extraction is capacitance only, and the block benches (clockgen, buffer, formula, noise, switch,
  comparator, bias and reset) simulate the blocks' schematics.
- The LEF passed the sign-off command's check of its size, pins and obstruction, and was not placed in a
  chip. The symbol was checked by netlisting one instance with xschem.
- Mismatch runs at typical, slow_cold and fast_hot with 30 fixed-seed samples each, not at slow_hot, and
  never together with the power-up or the ramp.
- The hysteresis holds 0.80 of 2 n U_T ln(W_B / W_A) at fast_hot, not 0.9, so the width ratio alone does
  not set it there (the open item formula_ratio).
- The capture window below 0.1 mV of overdrive comes from the fitted decision-time law, not from a
  simulation.
- The power-on reset was shown on the whole circuit only with the inputs at 0.25 V and plus and minus
  40 mV, and its own least supply only at the four locked corners and five crossings. Without the reset
  the same bench also gave no wrong sample, because in simulation the latches happen to power up cleared.
  A run with the latches forced the wrong way, described in the design review, shows what it mends.
- Power over temperature is run at tt, ss and ff with the corners' supplies and passives. slow_hot shares
  its process, supply and passives with slow_cold, so it lies on the ss curve.
- ESD, pads, the supply's own noise, and inputs outside 0.15 to 0.40 V were not simulated.
- The sign-off command labels every figure of the whole-detector run "on the schematic", although each
  bench that holds the detector simulates the macro's extraction. The Netlist column above is read from
  the decks.
