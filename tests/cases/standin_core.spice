* Sampled decision of the behavioural stand-ins, with the upper trip point and the hysteresis as parameters.
.subckt standin_core VSENSE VREF CLK EN OUT VDD VSS upper=7m hysteresis=18m
bdecide o VSS v = v(EN)*(1 + tanh(5e3*(v(VSENSE) - v(VREF) - {upper} + {hysteresis}*v(late)/v(VDD))))/2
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

