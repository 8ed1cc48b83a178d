.subckt taush VSENSE VREF CLK EN IBIAS OUT VDD VSS

* CLOCK, BIAS AND POWER-ON RESET
xpor EN IBIAS ENABLE VDD VSS taush_por
xclock CLK ENABLE PH1 PH1B PH2 PH2B DECIDE DECIDEB PRESETB VDD VSS taush_clockgen
xbias IBIAS EN TAIL LP LN CASC VDD VSS taush_bias

* DRAWN CORE
xcore VSENSE VREF OUT PH1 PH1B PH2 PH2B DECIDE DECIDEB PRESETB TAIL LP LN CASC VDD VSS taush_core

.ends taush
