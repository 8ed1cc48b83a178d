# TAUSH

TAUSH is a clocked threshold detector with built-in hysteresis for an industrial proximity-switch
interface in IHP SG13G2. Once a microsecond two matched bootstrapped switches sample the sensor and the
reference onto 0.5 pF MIM capacitors, and a weak-inversion three-stage comparator decides. OUT goes high
when VSENSE - VREF has crossed the upper trip point and low when it has crossed the lower one. The
hysteresis is set by the width ratio of the cross-coupled pair to the diode-connected pair of the decision
circuit (10 units to 8), which in weak inversion gives V_H = 2 n U_T ln(W_B / W_A), proportional to
absolute temperature. The circuit runs from 1.08 to 1.32 V and -40 to 105 C.

Every block is hand-written SPICE on sg13_lv devices. The whole detector is drawn as one macro, cell taush,
in Magic from the kit's device generators and standard cells, with a VDD and VSS ring and every pin on
metal at its edge, and it is signed off on its own with its LEF. The core (both switches, the preamp, the
decision circuit and the buffer) is also signed off alone. Every bench that holds the whole detector
simulates the macro's extraction. A real-number SystemVerilog model (model/taush_model.sv), run in Icarus
Verilog, takes its parameters from block simulations at each corner and runs the long noisy-ramp chatter
record. The datasheet is doc/datasheet.rst.

## Block diagram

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

PH1 tracks while CLK is high and the sample is taken on the falling edge of CLK. The preamp's mirrors
connect to its loads only while DECIDE is high, which is in hold and while the preset holds the decision
circuit, so the comparator acts on the sample alone. The preset is a clamp on the decision circuit that
holds OUT low from EN low until the end of the first complete track phase after EN rises. A power-on reset
holds the same sequence after every power-up, whatever EN does, until the supply can serve the comparator.

| Pin | Direction | Range | Function | Edge and metal |
|---|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | | top, Metal4 (inner ring) |
| VSS | ground | 0 V | | outer ring, every edge |
| VSENSE | analog in | 0.15 to 0.40 V through 10 kOhm | sensor | left, TopMetal1 |
| VREF | analog in | 0.15 to 0.40 V through 10 kOhm | reference | right, TopMetal1 |
| CLK | digital in | 1 MHz, 50 % duty | high tracks, the falling edge samples | top, Metal4 |
| EN | digital in | VSS or VDD | high enables | top, Metal4 |
| IBIAS | analog | 0.25 uA drawn out of the pin, rising with the supply | feeds the mirror tree and the power-on reset from a diode-connected PMOS | bottom, Metal2 |
| OUT | digital out | VSS to VDD | drives one sg13g2 flip-flop D input, which takes it on the rising CLK edge | bottom, Metal5 |

doc/layout.rst gives each pin's position along its edge.

| Cell | Schematic | Layout |
|---|---|---|
| taush | cells/taush.spice | layout/taush.tcl, 131.3 um by 98.4 um |
| taush_core | cells/taush_core.spice | layout/taush_core.tcl, 123.7 um by 78.4 um |
| taush_switch | cells/taush_switch.spice | in taush_core |
| taush_preamp | cells/taush_preamp.spice | in taush_core |
| taush_decision | cells/taush_decision.spice | in taush_core |
| taush_buffer | cells/taush_buffer.spice | in taush_core |
| taush_bias | cells/taush_bias.spice | layout/taush_bias.tcl, 84.0 um by 6.7 um |
| taush_clockgen | cells/taush_clockgen.spice | layout/taush_clockgen.tcl, 40.8 um by 7.0 um |
| taush_por | cells/taush_por.spice | layout/taush_por.tcl, 20.7 um by 14.3 um |

## Using the macro

- GDS: `make layout` writes build/layout/taush.gds, whose top cell taush is the macro, with the kit's
  standard cells inside it. Place it whole and join VDD and VSS to the ring.
- LEF: build/layout/taush.lef (CLASS BLOCK) gives the outline, each pin on its metal and the rest of the
  macro as obstruction, for a placer and router.
- Symbol: xschem/taush.sym, with the pins in the order of the subcircuit. Add the xschem/ folder to
  XSCHEM_LIBRARY_PATH. The symbol writes the instance line only, so the netlist must include one of the
  SPICE netlists below.
- SPICE: cells/taush.spice and the cells it names are the schematic, on the kit's sg13_lv models and
  standard cells. `make extraction` writes the macro's C-only extraction with its parallel fingers merged,
  build/extracted/taush.merged.spice, the netlist that every whole-detector row is judged on. Both have the
  port order VSENSE VREF CLK EN IBIAS OUT VDD VSS.
- Model: model/taush_model.sv is the real-number model for a system simulation in SystemVerilog. It reads
  its parameters from a file that the model bench writes for each corner (taush_params.txt in the bench's
  run folder), and model/taush_model_tb.sv shows how it is driven.

IBIAS must rise with the supply, and EN and CLK must swing between VSS and VDD. OUT is stable from 500 ns
after a sampling edge, when the host flip-flop takes it on the next rising CLK edge.

## Results

These figures are from the whole sign-off run that `.ci/run` made of commit 0cbdb56 in a clean clone with
an empty HOME: SIGNOFF PASS for the drawn core and for the drawn macro, and SIGNOFF OPEN for the whole
detector, whose only failed row, formula_ratio, is on the pending list. The rows from hysteresis to
bootstrap_stress, and the model's transistor runs, come from benches that simulate the macro's extraction,
with only the bench's input buffers and host flip-flop as kit netlists around it. The sign-off command
labels them "on the schematic" all the same (see signoff/pending). noise, formula_ratio, mirror_swing,
output_low, output_high and the non-overlap rows come from block benches on the schematic. Where a row runs
at both ends of the input range, the cell gives the range of its values. Offset is the mean less and plus
3 sigma of 30 mismatch samples, and is not run at slow_hot. The datasheet (doc/datasheet.rst) gives the
same run as minimum, typical and maximum, with its curves. The CI run of 1ae1c9c, made on another machine,
gave the same figure in every cell of this table.

| Row | Limit | typical | slow_cold | fast_hot | slow_hot | Status |
|---|---|---|---|---|---|---|
| hysteresis (mV) | 10 to 30 | 18.6 to 18.8 | 15.3 to 15.7 | 18.9 to 19.1 | 22.8 to 23.0 | met |
| offset, trip midpoint (mV) | within 15 | -6.9 to 6.2 | -6.6 to 6.0 | -7.3 to 6.3 | | met |
| clock_to_output (ns) | at most 150 | 88.9 to 96.6 | 94.7 to 103.6 | 94.2 to 99.6 | 117.9 to 129.5 | met |
| hold, held error (mV) | within 2 | -0.31 to 0.37 | -0.75 to 0.80 | -1.25 to 1.31 | -0.47 to 0.53 | met |
| power (uW) | at most 15 | 10.45 | | | | met |
| ramp_rising, ramp_falling (edges), with input noise | exactly 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | met |
| function_typical, function (errors) | 0 | 0 | 0 | 0 | 0 | met |
| startup (current ratio) | 0.9 to 1.1 | 1.00 | 1.00 to 1.05 | 1.00 | 1.00 | met |
| model_trip (mV) | within 2 | -0.10 to 0.00 | -0.10 to 0.10 | -0.10 to 0.00 | -0.10 to 0.10 | met |
| chatter, model (edges each way) | exactly 1 | 1 | 1 | 1 | 1 | met |
| powerup (wrong captures) | 0 | 0 | 0 | 0 | 0 | met |
| enable_case, spike_case (errors) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |
| bootstrap_stress (V) | at most 1.6 | 1.441 | 1.303 to 1.304 | 1.567 | 1.291 to 1.292 | met |
| noise, stretch (uV) | at most 400 | 454 | 415 | 493 | 514 | missed (stretch) |
| power_stretch (uW) | at most 8 | 10.45 | | | | missed (stretch) |
| macro_area (um2) | reported | 12920 | | | | reported |
| formula_ratio | 0.9 to 1.1 | 0.958 to 0.961 | 0.973 to 0.982 | 0.802 to 0.810 | 0.935 to 0.943 | missed at fast_hot, out of reach |
| mirror_swing (%) | at most 5 | 1.6 | 1.7 | 3.8 to 3.9 | 1.6 | met |
| output_low (share of VDD) | at most 0.1 | 0.00002 | 0.000001 | 0.0008 | 0.00002 | met |
| output_high (share of VDD) | at least 0.9 | 1.0000 | 1.0000 | 0.9994 | 1.0000 | met |
| non_overlap_falling, non_overlap_rising (ns) | at least 2 | 4.16, 4.06 | 4.64, 4.48 | 4.72, 4.64 | 7.10, 6.92 | met |
| power of the macro alone (uW), taush_macro | at most 15 | 10.45 | | | | met |

formula_ratio and the rows below it, with chatter, powerup, enable_case, spike_case and bootstrap_stress,
are the project's own. formula_ratio stays missed at fast_hot after three recorded attempts, whose records
(doc/attempts/) it names as out of reach, and it is on the pending list with the other open items. The
four planted faults each failed their check in that run: the cross-coupled pair at the diode pair's width,
against hysteresis and against the model's chatter row, a hold capacitor on the input side of its switch,
against the hold row, an input-pair unit wired to the other side, against the core's LVS, and PH1 and PH2
swapped at the core's pins, against the macro's LVS. The offset spread is wider than on the extracted core
(-5.7 to 5.5 mV in the CI run of 8382fc3). Its cause was not looked into: the macro's netlist holds its
devices in another order, so the same seeds give other samples, and the search now resolves 0.25 mV. doc/layout.rst sets the rows on the schematic against the extracted core
and the extracted macro, and doc/crossings.rst gives the blocks at five more corners.

## Running it

The project needs `signoff`, the sign-off command installed on the machine, beside ngspice, Magic, xschem,
Icarus Verilog (iverilog and vvp) and the ihp-sg13g2 kit under PDK_ROOT. The datasheet's plots also need
matplotlib (`python3 -m pip install matplotlib`), which CI does not use. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list,
signoff/pending.

    make test        # the tests of the benches' own measurement code, the finger merge, the plots' readers and the symbol
    make signoff     # draws and extracts the core and the macro, then runs the three sign-off configurations
    make sim BENCH=function CORNER=slow_cold   # one bench at one corner while designing
    make crossings   # each block's shortest bench at five more corners, outside CI (doc/crossings.rst)
    make curves      # the hold bench over the input range and the power bench over temperature, outside CI
    make plots RUN=build/signoff/taush LABEL="CI run of abc1234"   # the datasheet's plots and table from a whole run and make curves
    make layout-png  # the pictures of the drawn core and macro in doc/plots

`make layout` draws the core and the macro (build/layout/taush_core.gds, build/layout/taush.gds and
build/layout/taush.lef), and `make block CELL=taush_bias` draws one block alone. `make extraction` extracts
both with `signoff extract`, merges their parallel fingers into multi-finger devices and drops coupling
capacitors under 10 aF (build/extracted/taush_core.merged.spice and build/extracted/taush.merged.spice). `make signoff` then runs
`signoff run signoff/taush_core.toml`, which judges the drawn core alone (DRC, LVS, extraction and the
hysteresis row), and `signoff run signoff/taush_macro.toml`, which judges the drawn macro alone (DRC, LVS,
extraction, the LEF and the power row), beside `signoff run signoff/taush.toml`, every bench at every
corner on the macro's extraction. `.ci/run` is what CI runs: the tests, then `make signoff`, then it reads
every whole-detector deck for the macro's extraction and prints signoff/pending and its wall and CPU time.

The datasheet's plots are drawn by doc/plots/plot_datasheet.py from a whole sign-off run and from `make
curves`, and each names its run and whether its figures come from the extracted macro, the schematic or the
model. `make curves` runs the hold bench at five VSENSE and three VREF levels and the power bench at -40, 27
and 105 C, two ngspice at a time, in about 13 CPU-minutes (build/curves). The power sweep runs at typical,
slow_cold and fast_hot only, because slow_hot has the process, supply and passives of slow_cold and so lies on
its sweep. The table of characteristics (doc/plots/datasheet_table.py) takes the same two: the sign-off run
runs the power bench at typical only, so the power rows' minimum and maximum at the other locked corners come
from that sweep. The plot script needs matplotlib, which `make test` does not. Where a run folder lacks a figure, a
corner or a sample that a plot needs, it stops with a message before any plot is drawn.

The benches are plain ngspice decks in benches/. Each drives the inputs through 10 kOhm and the clock and
EN through kit buffers, and takes its supplies from {vdd}. The delay and function
benches load OUT with a sg13g2_dfrbp_1 on its own supply and read its Q. The other benches never read Q and
load OUT and CLK with the flip-flop's largest pin capacitance from the kit's Liberty data
(benches/host_load.spice), which saves about a fifth of their time. Trip points are found with the clock
running, by a clocked bisection (benches/trip_search.ctl) in which the two searches share their samples,
to 0.1 mV from brackets of 0 to 25 mV and -25 mV to 0 (benches/trip_bracket.ctl). The offset bench alone
starts each search in a 12.5 mV bracket about its corner's nominal trip point and resolves it to 0.25 mV,
since its figure is judged against 15 mV, in 13 to 15 samples. Sample sequences are played and checked
against the host flip-flop by benches/play_samples.ctl. Benches reach nets inside the macro by their
hierarchical names (xdut.xcore.xsense_gate for the gate node of the sense switch), which the sign-off
command maps onto the flat extraction (xcore_xsense_gate), so they run only on the extraction. The block
benches switch, comparator, formula, buffer, clockgen, bias and por were used to design the blocks on their
schematics, and formula, buffer and clockgen carry rows of their own.

The model bench (model/model_bench.py) is a command bench. At each corner it runs, through the sign-off
header and netlist, three clocked trip searches of the macro's extraction at VREF 0.15, 0.275 and 0.40 V, with
the held nodes read against the sources in the same runs for each switch's pedestal and droop. At 0.275 V
the same run goes on to time both edges at 0.1 to 50 mV of overdrive and from the far end of the range.
A .noise run gives the preamp's input noise and the hold capacitor's kT/C. The script writes the model's
parameter file, runs the model's testbench (model/taush_model_tb.sv) in Icarus Verilog on the same clocked
bisection, and prints the model's trip points less the transistors' (row model_trip), the toggles of a
20,000-sample noisy ramp each way (row chatter) and both delays at 0.3, 3 and 50 mV. It fails on a
missing or garbled parameter file, an unknown OUT or any failed measure.

`make test` runs the row benches on behavioural stand-ins for the detector whose figures are known
(tests/cases), and checks that each bench finds them, that a stand-in that never trips gives no number,
that trip points beyond the search's first bracket are still found and one beyond its span gives no
number, and that a stand-in which follows spikes in track is caught. It also checks the finger merge
against a small netlist with known sums, the model bench's readers, the readers of the datasheet plots
against run folders with known figures, garbled logs and missing runs, and the symbol: xschem netlists a
schematic that instantiates xschem/taush.sym (tests/cases/taush_instance.sch), and the instance line must
carry the port order of cells/taush.spice.

Design notes are in doc/: the datasheet (doc/datasheet.rst), the design review (doc/design_review.rst),
the layout of the macro and the core (doc/layout.rst), the crossings (doc/crossings.rst) and the design
failures met so far (doc/failures.rst). doc/attempts/ holds the records of the three attempts at
formula_ratio.
