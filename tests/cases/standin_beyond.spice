* Behavioural stand-in for taush with trip points at +45 mV and +25 mV, the sampled decision of standin_sampled.
.subckt taush VSENSE VREF CLK EN IBIAS OUT VDD VSS
xcore VSENSE VREF CLK EN OUT VDD VSS standin_core upper=45m hysteresis=20m
rbias VDD IBIAS 100k
btail tail VSS v = 0.9
blp lp VSS v = 0.3
bln ln VSS v = 0.35
.ends taush

.include standin_core.spice
