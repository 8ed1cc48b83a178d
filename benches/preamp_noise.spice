* SUPPLY, BIAS CURRENT AND STATIC CLOCK
* CLK sits low, so the mirror gates connect to the preamp outputs as in every decision.
vdd vdd 0 {vdd}
vhost host 0 {vdd}
iibias ibias 0 dc 0.25u
ven en 0 dc {vdd}
vclk clk 0 dc 0
xclock clk en ph1 ph1b ph2 ph2b decide decideb presetb vdd 0 taush_clockgen
xbias ibias en tail lp ln casc vdd 0 taush_bias

* PREAMP INTO ITS DECISION LOAD
* The inputs stand for the held nodes, so no resistor is in front of them.
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm}
xpre inp inn dp dn tail lp ln casc decide decideb vdd 0 taush_preamp
xdec dp dn presetb vdd 0 taush_decision
xbuf dp dn out presetb vdd 0 taush_buffer
