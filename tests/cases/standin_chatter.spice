* Behavioural stand-in for taush whose OUT ignores the input and makes three rising and two falling edges.
.subckt taush VSENSE VREF CLK EN IBIAS OUT VDD VSS
rbias VDD IBIAS 100k
vout OUT VSS pwl(0 0 10u 0 10.01u 1.2 20u 1.2 20.01u 0 30u 0 30.01u 1.2 40u 1.2 40.01u 0 50u 0 50.01u 1.2)
.ends taush
