* Behavioural stand-in for taush whose OUT never leaves the low rail.
.subckt taush VSENSE VREF CLK EN IBIAS OUT VDD VSS
rbias VDD IBIAS 100k
rout OUT VSS 1k
.ends taush
