* Behavioural stand-in for taush with known figures. An XSPICE flip-flop takes the decision on the sampling
* edge, with trip points at +7.0 mV and -11.0 mV. OUT follows about 70.3 ns later, 69.3 ns of an RC of
* 100 ns to half the supply and 1 ns in each bridge of the flip-flop. It draws 6 uA while EN is high, and
* the IBIAS current through a resistor from VDD.
.subckt taush VSENSE VREF CLK EN IBIAS OUT VDD VSS
xcore VSENSE VREF CLK EN OUT VDD VSS standin_core
rbias VDD IBIAS 100k
bload VDD VSS i = 6u*v(EN)/v(VDD)
bph1 ph1 VSS v = 0
bph1b ph1b VSS v = 1.2
bph2 ph2 VSS v = 1.2
bph2b ph2b VSS v = 0
btail tail VSS v = 0.9
blp lp VSS v = 0.3
bln ln VSS v = 0.35
.ends taush

.include standin_core.spice
