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
   drawn 1:2 act as 1:2.7 to 1:3.9. Fixed by the cascoded mirrors below, after which the power bench gave
   10.0 uW at typical with ``signoff sim`` (12.5 uW before).

Hysteresis not set by the width ratio
   Finding A1 of the design review. A static sweep of the preamp, the mirrors and the decision circuit in hold
   (``benches/formula.sp``) gave 0.64 to 0.76 of 2 n U_T ln(W_B / W_A) at the four corners. The target was a
   ratio within 0.9 to 1.1 at every corner. Three attempts were made, each with ``signoff sim`` or with the
   decision circuit alone between two ideal current sinks whose ratio was ramped both ways.

   1. Decision devices in weak inversion, W/L of 36 to 45 a side in 2 um by 0.5 um and 3 um by 0.5 um units.
      The decision circuit alone flipped at 0.65 to 0.70 of ln(W_B / W_A) at fast_hot, worse than the first
      cut's 0.79, and each decision node carried about 0.35 pF, which would slew for about 290 ns. Rejected.
   2. Mended mirrors and a scan of the decision units. The 1:2 mirrors were cascoded, with the cascode gate
      from a replica stack and the diode loads at W/L of 1, which holds the gain within 1.3 to 2.5 % over the
      decision swing at both trip points. With that, the decision circuit alone is the only large error. Units
      from 0.15 um to 2 um wide and 0.5 um to 6 um long gave 0.72 to 0.87 at fast_hot and 0.89 to 0.97 at
      typical in the whole static chain, and every unit larger than about 0.2 um2 pushed clock to output at
      slow_hot past 120 ns. The chosen 8 and 10 units of 0.15 um by 1 um give 0.96 at typical, 0.99 at
      slow_cold, 0.94 to 0.95 at slow_hot and 0.80 at fast_hot.
   3. A level shift of the four gates by a PMOS source follower on each decision node, which keeps the off
      side dark at the flip. The decision circuit alone then flipped at 0.95 to 0.99 of the ratio at every
      corner, but the shift took the low decision node to about 0 V at slow_cold, where the mirror cascode
      needs 0.45 V at 1.08 V. Rejected.

   The cause is in the decision circuit, not in its inversion level. Just before the flip the cross-coupled
   device on the high side must leave the linear region, so that node drops by its saturation voltage, and
   the two devices whose gates sit on it then conduct. Their share of the on-side current is about
   exp(-(V_T - 4 U_T) / (n U_T)) at any inversion level, which reaches 4 to 8 % where the PMOS threshold is
   lowest (ff, 105 C), and the flip comes at about 1.17 instead of 1.25. A level shift or body bias would
   mend it and both need headroom that slow_cold does not have. The row formula_ratio stays on the pending
   list for fast_hot with its best figure, 0.80, and the hysteresis row itself is met there with 18.5 to
   18.9 mV.

First cascoded mirrors off by 11 % at fast_hot
   ``benches/formula.sp`` at fast_hot. A wide-swing cascode did not fit the input pair's headroom at 0.15 V
   inputs, so the cascode gate came from a replica stack of narrow devices at 0.1 uA. The diode loads were
   still 14 um by 1.75 um, at a V_GS of only 80 mV (2.4 U_T) at fast_hot, where each millivolt between the
   mirror drain and the diode shows in the gain, and the narrow replica put the drain 35 to 50 mV high. The
   mirror gain was 2.22 at the trip point. Loads at W/L of 1 put V_GS near 0.2 V there, and the gain came to
   1.98 to 2.03.

Clock to output near 150 ns at slow_hot
   Finding A2 of the design review, 147 ns at ss, 1.08 V, 105 C. A trace of the decision nodes showed three
   parts: the starved mirror gate recovering from the far end of the range, the high decision node slewing
   about 0.33 V before regeneration, and 30 ns in the buffer. The mirror gates are now shorted together in
   track, so every decision starts from the midpoint, the decision units are 0.15 um by 1 um, and the buffer's
   NMOS half is 2 um long instead of 6 um, which takes two thirds of its gate area off DP and DN. The delay
   bench gave 91.6 ns at slow_hot with ``signoff sim`` on the schematic.

OUT high after EN rises with the input in the band
   ``signoff sim`` of the function bench at typical, 6 errors, all on the three samples after EN rose. The
   first clamp let go on the first PH2 after a complete track phase, while the mirror gates still held the
   250 mV sample from before EN fell, since the mirror switches are open in track. The decision circuit
   regenerated to the stale sample within nanoseconds, and the in-band samples after it kept it there.
   Fixed with a DECIDE phase that keeps the mirror switches closed while the clamp is on, and the buffer
   enabled by PRESETB, so that it cannot read the clamped state as high.

Power-on reset letting go at 0.17 V at fast_hot
   The supply detector alone, fed by a copy of the bias cell's IBIAS diode with the supply and IBIAS swept
   together, by hand at the four corners. The first stack, a PMOS and an NMOS diode of 0.15 um by 4 um, was
   judged at under 0.3 uA per square. At ff and 105 C the NMOS diode needs only about 50 mV there, so the
   reset let go at 0.17 V, before the gates that it holds could switch. Diodes of 0.15 um by 14 um, judged
   at half of a 17 nA share of IBIAS (about 0.8 uA per square), moved the release on a 100 us ramp to
   0.42 V at fast_hot, 0.72 V at typical, 0.73 V at slow_hot and 0.88 V at slow_cold (``signoff sim`` of the
   por bench). Longer diodes would raise fast_hot further, but they push slow_cold toward 1.08 V and slow
   the release after a fast ramp.

Power-on reset letting go 0.55 us after a 100 ns ramp at slow_cold
   The detector alone on the fixture's ramp. The benches need the preset sequence armed in the PH2 before
   0.5 us, so the reset must let go by 0.45 us. With 0.15 um by 16 um diodes the stack's nominal 12.5 nA
   charged their gates too slowly. A 0.15 pF MIM capacitor from the supply to the top of the stack now
   carries the stack through the ramp, and its share of IBIAS rose to 17 nA. The reset now lets go 0.12 to
   0.27 us after the ramp starts at the four corners. A shorter comparison mirror, also tried, moved the
   release to 0.18 V at fast_hot and 0.95 V at slow_cold, because the mirror ratio changes with length, so
   the diodes and their mirrors keep one length.

Power-on reset ready during a fast ramp
   The detector alone on the fixture's ramp. The compare node lagged the supply, and the output inverter
   raised ready at 0.50 V at typical and 0.31 V at fast_hot, below the release on a slow ramp. A 6 fF MIM
   capacitor from the supply to the compare node holds it high until the stack pulls it down.

Layout
------

Clock to output of 155 to 172 ns on the first drawn core
   ``signoff sim`` of the delay bench at slow_hot on the extracted core (run ``delay_sh``), against about
   92 ns on the schematic. The decision circuit was drawn as 36 single-finger units, each in its own guard
   ring, spread over three rows and joined by long Metal3 tracks, and DP and DN reached the cascodes at the
   far ends of the mirror row. The extraction put 39.8 fF of wiring on DP and 43.9 fF on DN, 13.8 fF of it
   between the two. We redrew the decision circuit as two rows of shared-drain fingers in one ring, one row
   a side, with the diode units at the row ends and the cross-coupled units in the middle. The drains and
   diode gates of a row sit on one Metal2 line, and only the cross-coupled gates need a Metal3 track. The
   cascodes and their bias replica moved to a row of their own between the decision circuit and the mirror
   row, so DP and DN rise straight from the buffer inputs to the cascode drains. The mirror units were
   interdigitated in the middle of their row, and the buffer input tracks were spread apart. The wiring fell
   to 19.4 fF on DP and 19.8 fF on DN (5.5 fF between them), and clock to output at slow_hot to 115.2 to
   127.5 ns (run ``delay_sh3``).

   About 6 fF a net stays in the decision circuit's own gate heads, which the kit's generator draws for every
   finger, and a rerun of the same deck with DP and DN wiring cut by a fifth gave 120.6 ns. Our own aim of
   120 ns on the extraction is therefore missed by about 8 ns. The schematic gives 81.6 ns, inside the 120 ns
   that leaves the extraction its fifth, and the specification's 150 ns is met on the extraction.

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

Core not drawn in CI
   The CI run of 93e2261, the first with taush_core given its layout. .ci/run went from the tests straight to
   the sign-off run, which looked for build/layout/taush_core.gds, found none, and gave no value for any row
   of a bench that holds the core. The hold fault then could catch nothing. ``make signoff`` now draws and
   extracts the core before it runs either configuration, and the next CI run, of c684ded, simulated the
   extraction in every such bench.

Host flip-flop changing with its clock low
   The stand-in tests of ``tests/run_tests.py``, and then a flip-flop alone driven by a fast D edge. With
   10 ns steps, the kit flip-flop's slave latch flipped when OUT moved in the hold phase, with CLK low, so
   a sample read late in the hold phase was sometimes wrong. Tighter steps and truncation error helped in
   some runs and not in others. The benches now read the flip-flop 50 ns after it takes a sample, before
   OUT can move again.

Sign-off run over its CPU budget
   The whole ``signoff run`` on the extracted core needed about 340 CPU-minutes, where a 2-core CI machine
   allows about 200. The 180 offset runs were two thirds of it, at 76 CPU-seconds each at typical. Each cut
   was compared with ``signoff sim`` at typical (delay also at slow_hot), offset with three mismatch samples
   at both ends of the range and the same seeds before and after.

   * The trip search starts in a bracket of plus and minus 25 mV and goes on to the 40 mV end of the span
     only when it closes on an end that it never tested. It takes 19 to 22 samples in place of 21 to 22
     for the same 0.1 mV. A trip point beyond the span, or a search that runs out of samples, is still a
     fault, and the stand-in tests cover each way out of the bracket.
   * Benches that never read Q load OUT and CLK with the flip-flop's pin capacitance (2.8 fF and 3.4 fF)
     in place of the flip-flop, which saves about a fifth of the CPU time of a clocked sample. The delay
     and function benches keep the flip-flop.
   * The same benches set trtol=3, which saves another quarter. trtol=1 stays wherever the flip-flop is
     simulated.

   Trip points and offset midpoints moved by 0.07 mV at most. Clock to output moved by 0.7 to 0.9 ns at
   typical and by up to 1.7 ns at slow_hot. That follows from the 5 mV overdrive being placed from trip
   points known to 0.1 mV: at slow_hot the delay changes by about 15 ns per mV of overdrive, and the two
   searches ended 0.09 mV (upper) and 0.11 mV (lower) apart. Hold error moved by 0.002 mV, the bootstrap
   voltage by 1.3 mV and power by 0.002 uW, and the ramp, function and start-up figures did not change.

   Three other cuts were tried on one offset sample and dropped:

   * trtol=5 was 15 % slower than trtol=3. The cause was not looked at.
   * A 50 ns maximum step in place of 10 ns saved nothing, so the limit is not what sets the step between
     the clock edges.
   * KLU in place of the default sparse solver was 60 % slower.
   * reltol=1e-3 in place of 1e-4 in the offset deck gave the same midpoints in three of four runs and
     saved about a third of their time, but the fourth (typical, VREF 0.15 V, sample 1) stopped with
     "Timestep too small" at the kit clock buffer 4.5 us into the run, and its search failed. The
     configuration keeps 1e-4.

   The extraction is simulated with its parallel fingers merged into one multi-finger instance each (108
   transistors into 59). Offset runs at typical took 33 to 40 CPU-seconds merged against 53 to 65 s
   unmerged, two at a time on a loaded machine in both cases. A first merge gave the fingers to m in place of
   ng. The kit's model then applied its 4 nm width spread to each 0.15 um finger of the decision devices,
   three times the spread that the schematic's device gets. With ng the merged core gave the unmerged
   hysteresis to the last digit of the search at typical (19.24 and 18.85 mV). A seed gives another offset
   sample merged than unmerged (3.03 and 2.49 mV against -1.22 and 3.61 mV at VREF 0.15 V), because the
   kit's draws fall on other instances, so only the 30-sample statistic compares.

   With these cuts and the merge the CI run of commit c684ded took 172 CPU-minutes and 24 minutes on 8
   cores, with the drawn core signed off on its own and every bench on its extraction.

Power-on reset missing from the core's own configuration
   The first CI run after the power-on reset joined the top level, of commit 29b36f9. The core's own
   configuration reads the blocks around the core as plain SPICE includes, and the reset was not among them,
   so every hysteresis run there stopped on an unknown subcircuit. The model bench lists its blocks in cell
   and would have stopped the same way. Both now list the reset, and the model bench was run again at
   slow_hot and fast_hot with ``signoff sim``.

Sign-off run over its CPU budget again
   The CI run of commit 0c4f3fe, with the model bench, the power-up runs and the two new planted faults,
   passed but took 231 CPU-minutes and 37 minutes on 8 cores. Offset was 112 CPU-minutes of it, start-up
   24, function 16, ramp 14, delay 12 and the model 10, and the faults took 8 minutes of wall time.

   * The upper search now starts from 0 to 25 mV and the lower from -25 mV to 0, one sample less each at
     the same resolution (17 to 22 samples a search in that run). The stand-ins with both trip points on one
     side of zero still pass.
   * reltol=3e-4 in the offset, ramp and start-up decks, which read only flips, edge counts, settled
     currents and captured levels, was tried and dropped. 18 offset runs at typical, slow_cold and fast_hot
     gave the same midpoints as that CI run for 27 % less CPU time, but the CI run of commit 8bf88fe lost 4
     of its 188 runs at reltol=3e-4 (offset samples 8 and 21 at slow_cold and 23 at fast_hot, all at VREF
     0.40 V, and the start-up run at typical) to a time step that collapsed to 1e-20 s at the input
     inverter of the bench's clock buffer. With the clock source ramped over 2 ns in place of 1 ns, those
     four decks passed by hand, but the next CI run, of commit b50564e, lost five other offset samples and
     the start-up run at slow_cold the same way, and was stopped. Every bench went back to reltol=1e-4. The
     CI run of commit 7601fec, at 1e-4 with the 2 ns ramp, then lost offset sample 22 at fast_hot at both
     ends of the range the same way, and was stopped too. The clock source is back at 1 ns, and every deck
     is again the one that ran clean in the CI run of 0c4f3fe.
   * The model bench runs its three trip searches side by side, and the core's own sign-off run goes beside
     the whole detector's on two slots.

   With the narrower brackets and the parallel runs, the CI run of commit 8382fc3 took 204 CPU-minutes and
   1813 s on 8 cores, the faults 273 s of it. That is still 4 CPU-minutes over the budget and 13 s over
   the 30 minutes, and it stays on the pending list.

Block scripts that share the top level's globals
   The first draw of the macro, at the commit that added layout/taush.tcl. Magic runs the four block scripts
   in one Tcl interpreter, and the power-on reset's script set a global x_switch of its own, which the top
   level then read for the place of the input capacitor of the sense switch. The TopMetal1 strip that takes
   VSENSE to the left edge ran across the whole macro, and LVS found VSENSE, VREF and VDD shorted (its DRC
   found the TopMetal1 spacing errors at the switch lanes). In the same first runs a top-level procedure
   named port replaced Magic's own port command, and the core script's loop variable cell replaced the
   driver's cell name, so the driver wrote the decision circuit in place of the macro. Magic printed
   "Error parsing" and still exited 0. The top level now copies every place of the core it needs right after
   the core is drawn, the procedure is block_port, the driver reads the cell's name from the environment
   again, and make fails on "Error" in Magic's log.

Model bench on the macro's extraction
   The first ``signoff sim`` of the model bench at typical after the macro was listed. Its decks are its own,
   so the sign-off command does not map their probes onto the flat extraction, and v(xdut.xcore.hs) named no
   net. The flat macro also no longer brought the kit's standard cells into the netlist, so the bench's own
   clock buffer was an unknown subcircuit, and the noise deck lacked the clock generator and the mirror tree.
   The decks now name the held nodes xdut.xcore_hs and xdut.xcore_hr, include the kit's standard cells, and
   the bench lists the clock generator and the mirror tree beside the macro. It then gave model_trip -0.10
   to 0 mV and chatter 1 each way at typical.

Time steps that collapsed in the first CI run on the macro
   The CI run of commit 2472808, the first with every whole-detector bench on the macro, lost 28 of its 180
   offset runs (19 of the 60 at slow_cold), the start-up run at slow_cold and one run of the planted hold
   fault at slow_cold to "Timestep too small", at the CLK or EN pin or at the inner node of the bench's clock
   or EN buffer.

   The offset runs failed through our own slip. The offset deck had been committed with a largest step of
   50 ns, the setting that the third attempt under "CI cost with the macro" below had already dropped, in
   place of 10 ns. They failed 0.1 to 0.4 us after a sampling edge, while the decision circuit resolved, and
   the collapsed step was the next after steps of up to 50 ns. The deck is back at 10 ns, and the 60 offset
   runs at slow_cold then all passed, by ngspice on copies of their decks, for 27.5 s of analysis a run.
   While the cause was still sought, itl4=50 and gmin=1e-10 moved no failure, dropping the coupling
   capacitors under 10 aF passed 14 of 16 failed runs, cshunt=1e-17 passed 26 of 28, and chgtol=1e-15 passed
   all 60 at slow_cold for 40.3 s a run. The dropped capacitors (0.09 % of the macro's capacitance) are kept.

   The start-up run and the hold fault's run stopped 0.4 us into a power-up at slow_cold, as the power-on
   reset let go, which the reset now does later on its drawn extraction. Every deck that loads OUT with the
   host's pin capacitance now sets chgtol=1e-15 with trtol=7 (benches/host_load.spice), which holds the step
   on nodes of a few femtofarads. With it the start-up bench at slow_cold, and the hold bench and the hold
   fault's copy at slow_cold, passed with ``signoff sim``, the fault at -31 to -71 mV.

Chatter fault stopped by the model's own testbench
   In the same CI run the planted cross-coupled width fault was not caught at slow_hot, because the model
   bench stopped. With the fault the transistors gave 0.04 mV of hysteresis, the model's own trip search had
   faults, and its testbench stopped on an edge that had not come 990 ns after a sample at 0.1 mV, before the
   chatter record. The testbench now prints such an edge as none and goes on, and the bench prints every
   figure that it can, with failed where the model gave none, so that model_trip gets no number and the
   chatter record is still judged.

CI cost with the macro
   The CI run of commit 6f38916, made again on this machine in a clean clone with an empty HOME, took
   2486 s and 256.9 CPU-minutes of user time (its only failed check was the lock, since the lock had
   changed). ngspice's analysis time gave offset 132 minutes of it, start-up 31, function 23, the chatter
   fault's model runs 22, ramp 21, the model 20, delay 15, the hysteresis fault 11 and hysteresis 9. The aim
   was at most 60 % of the CPU time, 154 CPU-minutes. Three attempts were made, each checked on one bench's
   decks at one or two corners, with ``signoff sim`` or with ngspice on copies of the decks.

   1. The offset searches start in a 12.5 mV bracket about each corner's nominal trip point and close to
      0.25 mV. At fast_hot the 60 runs took 13 to 17 samples, and 26 or more where a mismatch sample put a
      trip point outside its bracket, against 20 before, with the midpoint of one run at typical within
      0.05 mV. Kept.
   2. trtol=7 in place of 3 in every deck that loads OUT with the host's pin capacitance. One offset run at
      typical took 5019 time points and 25,940 iterations against 6369 and 30,087, with the same trip
      points, and values above 7 gave the same time points. The first checks at fast_hot lost 2 and then 3
      of 60 offset runs to collapsed time steps, but those decks still carried the 50 ns largest step of the
      slip told above. With 10 ns, trtol=7 lost 3 of the 60 offset runs at slow_cold as the reset let go,
      and none of the 60 at fast_hot, for 20.2 s a run at slow_cold. With chgtol=1e-15 beside it all 60 runs at slow_cold and all
      60 at fast_hot passed, for 30.0 s and 29.5 s a run, against 27.5 s at slow_cold with trtol=3 and the
      default chgtol, which passed all 60 there but left the reset's release open to the same collapse in
      the start-up and hold decks. Kept, with chgtol=1e-15, for the margin and not for time.
   3. A largest step of 50 ns in place of 10 ns in the offset deck, with trtol=7. In one run at typical the
      detector stayed high for a sample 40 mV below the reference, and the search ran out of samples with
      52 faults. 20 ns and 30 ns gave the same trip points as 10 ns for about 0 % and 7 % less analysis
      time. Dropped.

   The CI run of commit 0cbdb56, with all three configurations and the four planted faults, took 215.4
   CPU-minutes and 1988 s on the same machine, 84 % of the CPU time of 6f38916. ngspice's analysis time gave
   offset 94 minutes, start-up 25, the chatter fault's model runs 20, the model 19, ramp 17, function 14,
   the hysteresis fault 11, delay 10 and hysteresis 7. The first attempt's cut is offset by the macro's own
   cost and the second's margin, and the run stays over the aim. ci_time stays on the pending list with that
   figure.
