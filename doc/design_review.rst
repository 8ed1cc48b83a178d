Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the requirements and the
plan. Each finding below is a failing case worked through the plan by hand. We fixed the plan for each one
and keep a bench or run that shows the case. A second review of the plan added S1 and S2, which we
checked with the shortest simulation that shows each, as described under the table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - fast_hot, detector high. A complementary buffer with equal halves reads both decision states as low,
       because two NMOS gate-source drops fit under the 1.02 V low decision node.
     - serious
     - The buffer's NMOS half is long and narrow (0.15 um by 6 um), and so is the output inverter's NMOS.
     - Rows output_low and output_high of the buffer bench at every corner, and the function rows.
   * - R2
     - fast_hot, both inputs at 0.15 V. The input pair leaves weak-inversion saturation when its loads run in
       moderate inversion, and the hysteresis grows past 30 mV.
     - serious
     - The NMOS loads run in weak inversion (W/L of 8), and the hysteresis, offset and clock-to-output rows
       are held at VREF 0.15 V and 0.40 V.
     - Hysteresis bench at both ends of the range, which prints the input pair's least V_SD.
   * - R3
     - slow_cold, 5 mV past the upper trip point. The decision node slews on 22 % of a 1 uA branch, and the
       path misses 150 ns.
     - serious
     - The preamp is mirrored 1:2 into the decision circuit, the decision devices are small, and the
       decision stage is budgeted as slewing plus regeneration at slow_cold.
     - Delay bench at every corner, which prints the decision-node crossing time beside the delay.
   * - R4
     - The previous sample sits 250 mV the other way. The starved preamp side takes about 53 ns to
       recover, and the path reaches 180 ns.
     - serious
     - A keep-alive of 0.1 uA into each preamp load, and W_B / W_A set with it present.
     - Delay bench, both edges from the far end of the range and from just inside the band, each printed.
   * - R5
     - fast_hot, clock stopped in track. The boosted gate leaks away within 10 to 100 us, and the slow
       triangle used to find the trip points loses them.
     - serious
     - Trip points are found with the clock running, by a clocked bisection to 0.1 mV in about 30 samples.
     - Hysteresis bench, which prints each switch's gate-minus-input voltage at the first and last track
       phase.
   * - R6
     - fast_hot, 0.40 V input. A boost of VDD puts the bootstrapped gate at 1.63 to 1.72 V, past the 1.6 V
       that sg13_lv devices allow.
     - serious
     - The boost is set near 0.85 VDD by the boost capacitor against the gate-node load, the discharge
       path is cascoded, the transfer PMOS gate follows the input, and the wells on boosted nodes sit on
       the boost capacitor's top plate.
     - Hold bench with the kit's SOA flag set, which prints the largest terminal-pair voltage of each
       bootstrap device, and the row bootstrap_stress.
   * - R7
     - A strong preset fights the diode with EN low and draws about 100 uA, and a weak one released on the
       EN edge loses the state before the tail recovers.
     - serious
     - The preset holds the decision circuit from EN low until the end of the first complete track phase
       after EN rises. With EN low only the IBIAS branch draws. The preset itself was changed again for S1.
     - Power bench, which prints the current with EN low, and the function bench, which raises EN with the
       input inside the band.
   * - R8
     - slow_cold with 13.6 mV of hysteresis and +4 mV of midpoint. A fixed -3 mV step meant to stay inside
       the band crosses the lower trip point, and a correct design fails the function row.
     - serious
     - The function bench finds both trip points first and places its steps relative to them.
     - Function bench, which prints the trip points that it found beside its error count.
   * - R9
     - One hold capacitor at half its area moves the held error by only 1.1 to 1.9 mV, so the planted
       fault would pass.
     - serious for verification
     - The planted switch fault puts one hold capacitor on the input side of its switch instead.
     - Fault hold_cap_input_side of the sign-off run, which must fail the hold row. On a patched copy of
       commit e5dc129 at typical the held error was -32.4 to -72.3 mV.
   * - R10
     - The input-referred noise density, flat to about 2 GHz, was integrated to 1 GHz and gave five times
       the real noise.
     - minor
     - The figure is the output noise at the preamp outputs, loaded by the mirrors and the decision
       circuit, referred to the input through the low-frequency gain.
     - Noise bench at every corner, with its known answer (10 kOhm into 0.5 pF integrates to 91 uV at
       27 C) in the same run.
   * - R11
     - With VSENSE = VREF the slow ramp and the fast step can end in different decision states, and the
       buffer-current ratio fails with no start-up fault.
     - minor
     - Each state is forced by plus and minus 40 mV, and each ramp is compared with a step start in the
       same state.
     - Start-up bench, which prints both ratios and the buffer's bias-node voltage.
   * - S1
     - OUT is high with 250 mV held and EN falls in hold. EN rises while CLK is low with the input in the
       band. The preamp sees the stale 250 mV, its mirrors pull about 20 times the 0.1 uA preset, and the
       decision circuit goes high.
     - serious
     - The preset is a PMOS clamp that pulls DN to VDD against the whole mirror current. While it is on,
       the mirror switches stay closed, so at release the mirrors carry the sample just taken. The buffer
       runs only once the clamp has let go.
     - Function bench, which drops EN with 250 mV held and raises it in the band, and the row enable_case.
   * - S2
     - The preamp always drives the decision circuit, so a spike across a trip point during track, gone
       200 ns before the sampling edge, changes OUT until the other trip point is crossed.
     - serious
     - A transmission gate between each preamp load and its mirror gate closes only in hold. Clock to
       output is timed from the sampling edge.
     - Function bench, with a 30 mV spike in track from each state, and the row spike_case.

How S1 and S2 were shown
------------------------

Both cases held for the plan. We ran the function bench on the whole circuit at typical with ``signoff
sim``, on a copy of the design with the fix taken out, once for each case.

- S1, with the clamp kept off (the decision circuit's PRESETB tied to VDD) and the buffer always enabled.
  A 0.1 uA preset would be weaker still. The run gave 10 errors, all of them enable cases: OUT went high
  after EN rose with the input inside the band. Our first clamp, released while the mirror gates still
  held the stale sample, also failed, as told in doc/failures.rst.
- S2, with the mirror switches closed all the time (DECIDE tied to VDD), which is the plan's topology. The
  run gave 4 errors, all of them spike cases: each 30 mV spike during track changed OUT at both reference
  levels.

With both fixes in, the same bench gave no error at typical, slow_cold and fast_hot in the CI run of
b7ab337.

Review of the first cut on transistors
--------------------------------------

The first cut was reviewed again by reading its netlists and decks and by short simulations on copies. The
findings below carry the identifiers A1 to A7 of that review. Each has its test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - typical, VREF 0.15 V, a static sweep in hold. The hysteresis was 0.65 to 0.71 of
       2 n U_T ln(W_B / W_A) with the keep-alive term, because the 1:2 mirrors acted as 1:2.5 to 1:3.8 with
       their drain voltage and the decision devices flipped short of the width ratio.
     - serious
     - The mirrors are cascoded from a replica bias and hold their gain within 2.5 %. The decision units are
       0.15 um by 1 um at 8 to 10, re-centred for about 18 mV at typical. The decision devices were not put in
       weak inversion, because that made the flip worse at fast_hot and the nodes too slow (three attempts,
       in the design failures). The formula holds within 10 % at typical, slow_cold and slow_hot, and gives
       0.80 at fast_hot, which stays on the pending list.
     - Formula bench at every corner and both VREF ends, rows formula_ratio and mirror_swing.
   * - A2
     - ss, 1.08 V, 105 C, the far rising edge. Clock to output was 147 ns with no corner running the case.
     - serious
     - The corner slow_hot joins the locked corners. The mirror gates are shorted together in track, the
       decision nodes are lighter and the buffer's NMOS half is shorter.
     - Delay bench at slow_hot on the extracted core, in every CI run. At slow_hot the schematic of commit
       54e9686 gave 71.0 to 81.6 ns, and the extraction in the CI run of commit c684ded 113.6 to
       125.4 ns.
   * - A3
     - EN tied high and the clock running from power-up, input inside the band. The preset sequence's latches
       power up in any state, and the clamp may never act.
     - serious
     - A power-on reset (taush_por) gates EN into the clock generator until the supply exceeds a PMOS and an
       NMOS gate voltage at about 0.8 uA per square, which lets go at 0.42 V (fast_hot) to 0.88 V
       (slow_cold) on a 100 us ramp, where the comparator already decides correctly.
     - Start-up bench at every corner on the extracted core, row powerup, which counts wrong captures from
       2 us after ramps of 100 ns and 100 us with EN high and CLK high from time zero, in the band and 40 mV
       beyond each trip point. It gave none at every corner in the CI run of 8382fc3. On a copy of commit
       196a043 with the reset taken out, the same bench also gave none at typical and slow_cold, because the
       latches power up cleared in simulation. With 30 fF added
       in decks of our own, not kept, so that the release latch powers up set and the decision circuit
       high, the 100 ns runs at typical gave 3 wrong samples without the reset and none with it.
   * - A4
     - The hysteresis bench's least V_SD of the input pair ran over power-up and EN low, and read -17 to
       -67 mV.
     - minor
     - The minimum is taken over the trip search only.
     - Hysteresis bench at every corner. The least over the search was 118.1 mV at fast_hot and VREF
       0.15 V on the extraction in the CI run of commit c684ded (117.8 mV on the schematic of commit
       54e9686), and 118.1 to 232.8 mV over all corners.
   * - A5
     - CI took 2134 s on 8 cores before the fourth corner, the extraction and the faults were added.
     - serious for verification
     - The cost of each run was cut, never its samples, corners, range ends or resolution.
     - The CPU and wall time of the whole CI run, in the closing note of each landing. The CI run of
       commit 8382fc3, with the drawn core, its extraction, both configurations, the model bench, the
       power-up runs and four planted faults, took 30.2 minutes on 8 cores and 204 CPU-minutes, just over
       both aims (on the pending list).
   * - A6
     - The ramp moves 1.6 mV a cycle with no noise, so any hysteresis above about 2 mV toggles once each way.
     - minor
     - A seeded Gaussian value of 600 uV rms is added in series with the sensor source for each sample. It
       covers the preamp's input noise from .noise (514 uV at slow_hot, the largest) and the kT/C of both
       hold capacitors (145 uV at 105 C), 534 uV in quadrature.
     - Ramp bench at every corner on the extracted core, with ``signoff sim`` at commit cbeded2. It gave one
       toggle each way at each corner with 565 uV rms applied, for 160 to 183 s of analysis a corner
       (169 s at typical without the noise). On a copy with the planted cross-coupled width fault, whose
       hysteresis is 0.1 mV, it still gave one toggle each way at typical. With 1.6 mV a cycle against
       0.6 mV rms the rows catch a missing hysteresis only by chance, so chatter is left to the model's long
       noisy-ramp record. Its row, chatter, gave 50 toggles each way at typical on a patched copy of commit
       9d229be with that fault, and the fault cross_coupled_width_chatter holds it in every CI run.
   * - A7
     - A slow input through a trip point with a sample a few tenths of a millivolt past it. The decision
       circuit is near its fold, and OUT moved 297 to 498 ns after the sampling edge, where the host flip-flop
       takes OUT 500 ns after it.
     - minor
     - None in the circuit, since such a sample lies well inside the band that the input noise sets. The
       decision time is characterised from 0.1 to 50 mV of overdrive at every corner, the model follows it,
       and the datasheet gives the overdrive under which OUT may still be moving at the capture edge.
     - Model bench at every corner, which prints the transistors' and the model's clock to output at 0.3, 3
       and 50 mV and writes both curves from 0.1 mV. In the CI run of 8382fc3 the transistors took 353 to
       416 ns at 0.1 mV and 283 to 349 ns at 0.3 mV, and the model 276 to 314 ns at 0.3 mV, up to 11 % short
       (slow_cold, falling edge). The fitted law reaches 500 ns under 15 to 44 uV of overdrive.

Review of the plan for the drawn macro
--------------------------------------

The plan for the drawn macro and the second hysteresis range was reviewed by hand and with four delay runs
on the schematic at slow_hot, with extra cross-coupled units added to the decision circuit. The findings
below carry the identifiers of that review. B1 and B6 concern only the second range, which is not built yet,
and are left for it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B2
     - The CI run of 8382fc3 took 204 CPU-minutes on one machine and the same benches at 6f38916 396 on
       another. Listed with its layout only, the macro would be simulated unmerged, its mirror row's 46
       single units would add devices, and its own configuration would repeat the hysteresis row.
     - serious for verification
     - The macro has an extracted key for its merged extraction, the mirror row's fingers share their
       diffusion and merge, the macro's own configuration carries one row, power at typical, and each offset
       search starts in a 12.5 mV bracket about its corner's nominal trip points at 0.25 mV.
     - The CPU and wall time of the whole CI run and of each bench, in the closing note of each landing.
       The CI run of 6f38916, made again on one machine, took
       256.9 CPU-minutes and 2486 s on 8 cores. The CI run of 0cbdb56 on the same machine, with the macro,
       its own configuration and its planted fault, took 215.4 CPU-minutes (84 %) and 1988 s, over the aim
       of 60 % (on the pending list, with its three attempts in the design failures).
   * - B3
     - slow_hot, VREF 0.15 V. Extra cross-coupled units for the wide range add capacitance to DP and DN, and
       the extraction multiplies the path by about 1.5, so the wide range lands near 140 ns.
     - minor
     - No 135 ns aim. A trial extraction of the decision rows with the extra units comes before their sizes
       are fixed, their switches and gate lines stay inside the decision ring, and the narrow range may lose
       at most 3 ns.
     - clock_to_output at slow_hot on the extracted macro in every CI run. In the CI run of 0cbdb56 the narrow range gave 117.9 to 129.5 ns at
       slow_hot on the macro, against 113.6 to 125.4 ns on the extracted core in the CI run of 8382fc3. The wide range
       and its trial extraction are not built yet.
   * - B4
     - The core's clock ports sit on its clock bus at the top, while DECIDE, DECIDEB and PRESETB enter on the
       centre line below the input pair, so some line from the clock generator must cross HS and HR. One
       crossing puts about 0.1 mV on a held node, differential unless both are crossed alike.
     - minor
     - DECIDE, DECIDEB and PRESETB come down the centre line on Metal5 and cross HS, the tail and HR once
       each, over the same width, above a VSS plate on Metal4. No clock-rate line runs along HS, HR,
       VSENSE or VREF.
     - Hold row at every corner on the extracted macro. In the CI run of 0cbdb56 the held error was -1.25 to 1.31 mV at
       fast_hot on the macro, against -1.31 to 1.27 mV on the extracted core in the CI run of 8382fc3, and
       the extraction gave HS 29.8 fF and HR 30.7 fF, each 0.6 to 0.7 fF above the core's own.
   * - B5
     - A lock copy that names cell taush for hysteresis and clock_to_output, landed before the macro's GDS,
       judges those rows on the schematic, where clock to output reads about 40 ns short.
     - minor
     - The lock copy and the drawn macro landed together, and taush is listed with its layout and its merged
       extraction.
     - The deck check of .ci/run, which finds the macro's extraction in every deck of the whole-detector
       benches. In the CI run of 0cbdb56 it found 234 such decks, each with the
       macro's extraction.
