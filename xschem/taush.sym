v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** taush is not expanded here: include cells/taush.spice or the extracted macro"
}
V {}
S {}
E {}
L 4 -130 -110 130 -110 {}
L 4 130 -110 130 110 {}
L 4 130 110 -130 110 {}
L 4 -130 110 -130 -110 {}
L 4 -150 -80 -130 -80 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 0 -130 0 {}
L 4 -150 40 -130 40 {}
L 4 -150 80 -130 80 {}
L 4 130 0 150 0 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=VSENSE dir=in}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VREF dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=CLK dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=EN dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=IBIAS dir=inout}
B 5 147.5 -2.5 152.5 2.5 {name=OUT dir=out}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
T {VSENSE} -125 -86 0 0 0.2 0.2 {}
T {VREF} -125 -46 0 0 0.2 0.2 {}
T {CLK} -125 -6 0 0 0.2 0.2 {}
T {EN} -125 34 0 0 0.2 0.2 {}
T {IBIAS} -125 74 0 0 0.2 0.2 {}
T {OUT} 125 -6 0 1 0.2 0.2 {}
T {VDD} 5 -105 0 0 0.2 0.2 {}
T {VSS} 5 90 0 0 0.2 0.2 {}
T {@symname} -30 -30 0 0 0.3 0.3 {}
T {@name} 135 -130 0 0 0.2 0.2 {}
