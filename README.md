# TAUSH

TAUSH is a clocked threshold detector with built-in hysteresis for an industrial proximity-switch
interface in IHP SG13G2. Once a microsecond two matched bootstrapped switches sample the sensor and the
reference onto 0.5 pF MIM capacitors, and a weak-inversion three-stage comparator decides. OUT goes high
when VSENSE - VREF has crossed the upper trip point and low when it has crossed the lower one. The
hysteresis is set by the width ratio of the cross-coupled pair to the diode-connected pair of the decision
circuit (12 units to 9), which in weak inversion gives V_H = 2 n U_T ln(W_B / W_A), proportional to
absolute temperature. The circuit runs from 1.08 to 1.32 V and -40 to 105 C.

This is the first cut on transistors: every block is hand-written SPICE on sg13_lv devices, not yet tuned
over corners, drawn or modelled.

## Block diagram

                 PH1 PH1B PH2 PH2B DECIDE DECIDEB PRESETB
         CLK -->[taush_clockgen]------+-----------------+------------------+
          EN ---------+               |                 |                  |
                      v               v                 v                  v
    VSENSE -10k-->[taush_switch]--HS-->+-------------+  +---------------+  +--------------+
                                       |taush_preamp |=>|taush_decision |=>| taush_buffer |--> OUT
      VREF -10k-->[taush_switch]--HR-->+-------------+  +---------------+  +--------------+
                                             ^ tail 2 uA, keep-alive 2 x 0.1 uA
       IBIAS --->[taush_bias]----------------+
                 |<------------------ taush_core (to be drawn) ---------------------->|

PH1 tracks while CLK is high and the sample is taken on the falling edge of CLK. The preamp's mirrors
connect to its loads only while DECIDE is high, which is in hold and while the preset holds the decision
circuit, so the comparator acts on the sample alone. The preset is a clamp on the decision circuit that
holds OUT low from EN low until the end of the first complete track phase after EN rises.

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | |
| VSS | ground | 0 V | |
| VSENSE | analog in | 0.15 to 0.40 V through 10 kOhm | sensor |
| VREF | analog in | 0.15 to 0.40 V through 10 kOhm | reference |
| CLK | digital in | 1 MHz, 50 % duty | high tracks, the falling edge samples |
| EN | digital in | VSS or VDD | high enables |
| IBIAS | analog | 0.25 uA drawn out of the pin | feeds the mirror tree from a diode-connected PMOS |
| OUT | digital out | VSS to VDD | drives one sg13g2 flip-flop D input, which takes it on the rising CLK edge |

| Cell | File |
|---|---|
| taush | cells/taush.spice |
| taush_core | cells/taush_core.spice |
| taush_switch | cells/taush_switch.spice |
| taush_preamp | cells/taush_preamp.spice |
| taush_decision | cells/taush_decision.spice |
| taush_buffer | cells/taush_buffer.spice |
| taush_bias | cells/taush_bias.spice |
| taush_clockgen | cells/taush_clockgen.spice |

## Results

RESULTS_TABLE

## Running it

The project needs `signoff`, the sign-off command installed on the machine, beside ngspice and the
ihp-sg13g2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands on the pending list, signoff/pending.

    make signoff    # the main job: signoff run signoff/taush.toml, every bench at every corner
    make test       # the tests of the benches' own measurement code

`make sim BENCH=function CORNER=slow_cold` runs one bench at one corner while designing. `.ci/run` is what
CI runs: the tests, then the whole sign-off run, then it prints signoff/pending.

The benches are plain ngspice decks in benches/. Each drives the inputs through 10 kOhm and the clock
through a kit buffer, loads OUT with a sg13g2_dfrbp_1 on its own supply, and takes its supplies from
{vdd}. Trip points are found with the clock running, by a clocked bisection to 0.1 mV
(benches/trip_search.ctl) in which the two searches share about 22 samples, and sample sequences are
played and checked against the host flip-flop by benches/play_samples.ctl. Junction areas come from the
kit's models, which compute them from w, l and ng (as, ad, ps and pd were checked in the .op output). The block benches switch, comparator, clockgen and bias were used to design the
blocks, and only clockgen carries rows of its own.

`make test` runs the row benches on behavioural stand-ins for the detector whose figures are known
(tests/cases), and checks that each bench finds them, that a stand-in that never trips gives no number,
and that a stand-in which follows spikes in track is caught.

Design notes are in doc/: the design review (doc/design_review.rst) and the design failures met so far
(doc/failures.rst).
