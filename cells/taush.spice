.subckt taush VSENSE VREF CLK EN IBIAS OUT VDD VSS

* CLOCK, BIAS AND POWER-ON RESET
xpor EN IBIAS ENABLE VDD VSS taush_por
xclock CLK ENABLE PH1 PH1B PH2 PH2B DECIDE DECIDEB PRESETB VDD VSS taush_clockgen
xbias IBIAS EN TAIL LP LN CASC VDD VSS taush_bias

* DRAWN CORE
xcore VSENSE VREF OUT PH1 PH1B PH2 PH2B DECIDE DECIDEB PRESETB TAIL LP LN CASC VDD VSS taush_core

* WIRE LOADS
* Routes from the clock generator and the mirror tree to the core, and from the power-on reset to the clock
* generator, about 60 um each.
cw_ph1 PH1 VSS 9f
cw_ph1b PH1B VSS 9f
cw_ph2 PH2 VSS 9f
cw_ph2b PH2B VSS 9f
cw_decide DECIDE VSS 9f
cw_decideb DECIDEB VSS 9f
cw_presetb PRESETB VSS 9f
cw_tail TAIL VSS 9f
cw_lp LP VSS 9f
cw_ln LN VSS 9f
cw_casc CASC VSS 9f
cw_enable ENABLE VSS 9f
.ends taush
