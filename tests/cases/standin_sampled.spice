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

.subckt standin_core VSENSE VREF CLK EN OUT VDD VSS
bdecide o VSS v = v(EN)*(1 + tanh(5e3*(v(VSENSE) - v(VREF) - 7m + 18m*v(late)/v(VDD))))/2
atoevent [o CLK] [decision clock] standin_adc
ainvert clock clock_bar standin_inverter
asample decision clock_bar zero zero taken taken_bar standin_dff
azero zero standin_zero
atoanalog [taken] [held] standin_dac
rdelay held late 100k
cdelay late VSS 1p
bout OUT VSS v = v(EN)*(1 + tanh(20*(v(late) - v(VDD)/2)))/2
bdp dp VSS v = v(late)
bdn dn VSS v = v(VDD) - v(late)
bhs hs VSS v = v(VSENSE) + 0.5m
bhr hr VSS v = v(VREF)
bsense_gate xsense_gate 0 v = v(VSENSE) + 0.9
bsense_top xsense_top 0 v = v(VSENSE) + 1.0
bsense_bottom xsense_bottom 0 v = v(VSENSE)
bsense_transfer xsense_transfer 0 v = v(VSENSE)
bsense_cascode xsense_cascode 0 v = 0.6
bref_gate xref_gate 0 v = v(VREF) + 0.9
.model standin_adc adc_bridge(in_low=0.59 in_high=0.61)
.model standin_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model standin_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12)
.model standin_zero d_pulldown
.model standin_dac dac_bridge(out_low=0 out_high=1.2 t_rise=1e-12 t_fall=1e-12)
.ends standin_core

