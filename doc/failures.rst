Design failures
===============

Each failure met while the circuit was designed, with its cause and fix. The runs named are block benches
run by hand or ``signoff sim`` runs of one bench at one corner.

Circuit
-------

Held error of 12 to 19 mV
   The sampling switch alone, ``benches/switch.sp`` at every corner. The charge that the switch kicks back
   into VIN at the sampling edge cannot flow out through the 10 kOhm source in time, so the held value
   carried it. Fixed with a 0.22 pF MIM capacitor on VIN inside the switch cell, which brought the error to
   -1.2 to -3.0 mV single-ended and under 0.4 mV between two switches.

Switch locked off at slow_cold
   ``benches/switch.sp`` at slow_cold. The boost capacitor floats in track, and the phase edges lifted its
   bottom plate until the gate never turned on. Fixed with the smallest MIM capacitor from the bottom plate
   to VSS.

Boosted gate leaking 13 nA at fast_hot
   ``benches/switch.sp`` at fast_hot. An NMOS used as the gate-node load, which sets the boost near
   0.85 VDD, tunnels through its gate. A PMOS of the same capacitance leaks about 1 nA and replaced it.

Tail current 400 ns late after EN rises
   ``benches/bias.sp``. With 1 um by 4 um mirror units, the drain step on the EN switches kicked the shared
   gate line by 32 mV through the overlap capacitance, and the tail came back within 10 % only after
   390 ns. Units of 0.25 um by 1 um bring it back in 24 to 36 ns at every corner.

Buffer output stuck near mid-rail at fast_hot
   ``benches/comparator.sp`` at fast_hot. With short devices in the buffer's NMOS half, the tail and input
   devices conducted with the gate at the 0.91 V low decision node, which is the case of finding R1 of the
   design review. Long and narrow NMOS devices (0.15 um by 6 um) fixed it.

Decision circuit drawing 6 to 8.5 uA instead of 4 uA
   ``benches/comparator.sp`` at every corner. In weak inversion the mirrors' output conductance makes the
   drawn 1:2 act as 1:2.7 to 1:3.9. Not fixed in this first cut. The power row is met at 12.5 uW in the CI
   run of b7ab337, and the stretch row of 8 uW stays on the pending list.

OUT high after EN rises with the input in the band
   ``signoff sim`` of the function bench at typical, 6 errors, all on the three samples after EN rose. The
   first clamp let go on the first PH2 after a complete track phase, while the mirror gates still held the
   250 mV sample from before EN fell, since the mirror switches are open in track. The decision circuit
   regenerated to the stale sample within nanoseconds, and the in-band samples after it kept it there.
   Fixed with a DECIDE phase that keeps the mirror switches closed while the clamp is on, and the buffer
   enabled by PRESETB, so that it cannot read the clamped state as high.

Simulation
----------

Operating point failed
   ``signoff sim`` of the function bench at typical, after the DECIDE gate was added. With CLK low at the
   start, the held nodes and mirror gates had no DC path, and gmin and source stepping failed with every
   node at NaN at inputs of 0.15 V. The bench clock then started in track, and the configuration added
   1 TOhm from every node to ground. The second whole ``signoff run`` still lost 8 of its 180 offset runs
   to the same failure, all at slow_cold, and every bench met its operating point only by ngspice's
   transient fallback. The supplies and the bias current now rise from zero over 100 ns, so the operating
   point is the trivial one. The 8 lost runs, rerun from their own decks with that change alone, gave
   their midpoints.

Trip search upset at power-up
   The third whole run, from a clean clone in CI, with the supplies rising from zero while EN was already
   high and CLK stood high, in track. 20 of the 180 offset runs reported one fault each in their trip search,
   and which sample failed was not looked at. Two more slow_cold runs stopped with "Timestep too small" 80 ns
   into the ramp. We changed two things at once, so the cause was not isolated: EN is now held low for the
   first 300 ns, and CLK starts low, so the boost capacitors charge in a hold phase before the first track.
   The four runs tried again from their own decks with those changes gave their midpoints, and the next
   whole run lost none. The circuit itself was not changed, so a power-up with EN already high, or starting
   in track, can still give a wrong first sample. That case stays open on the pending list.

Time step collapsing in the trip search
   The first whole ``signoff run``, hysteresis at typical with VREF 0.40 V. ngspice stopped with "Timestep
   too small" at a node of the kit's clock buffer, 44 ns after a sampling edge, as OUT rose into the host
   flip-flop. Every later sample then read a stopped run, and the search reported 7 faults. The same deck
   ran clean with trtol=1, which the configuration had dropped to save time, so trtol=1 is set for every
   bench again.

Host flip-flop changing with its clock low
   The stand-in tests of ``tests/run_tests.py``, and then a flip-flop alone driven by a fast D edge. With
   10 ns steps, the kit flip-flop's slave latch flipped when OUT moved in the hold phase, with CLK low, so
   a sample read late in the hold phase was sometimes wrong. Tighter steps and truncation error helped in
   some runs and not in others. The benches now read the flip-flop 50 ns after it takes a sample, before
   OUT can move again.
