* Behavioural stand-in for taush whose decision follows the input during track as well, with trip points at
* +7.0 mV and -11.0 mV, and whose OUT takes that decision on the sampling edge. Each track-phase spike of
* the function bench is then one known miss.
.subckt taush VSENSE VREF CLK EN IBIAS OUT VDD VSS
rbias VDD IBIAS 100k
bschmitt o VSS v = v(EN)*(1 + tanh(2e3*(v(VSENSE) - v(VREF) - 7m + 18m*v(s)/v(VDD))))/2
rs o s 20k
cs s VSS 1p
atoevent [s CLK] [decision clock] standin_adc
ainvert clock clock_bar standin_inverter
asample decision clock_bar zero zero taken taken_bar standin_dff
azero zero standin_zero
atoanalog [taken] [held] standin_dac
* OUT follows 10 ns behind, so that it never moves on the clock edge itself.
rdelay held late 10k
cdelay late VSS 1p
bout OUT VSS v = v(EN)*v(late)/v(VDD)
.model standin_adc adc_bridge(in_low=0.59 in_high=0.61)
.model standin_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model standin_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12)
.model standin_zero d_pulldown
.model standin_dac dac_bridge(out_low=0 out_high=1.2 t_rise=1e-12 t_fall=1e-12)
.ends taush
