.subckt taush_core VSENSE VREF OUT PH1 PH1B PH2 PH2B DECIDE DECIDEB PRESETB TAIL LP LN CASC VDD VSS

* SAMPLING SWITCHES
xsense VSENSE HS PH1 PH1B PH2 PH2B VDD VSS taush_switch
xref VREF HR PH1 PH1B PH2 PH2B VDD VSS taush_switch

* COMPARATOR
xpre HS HR DP DN TAIL LP LN CASC DECIDE DECIDEB VDD VSS taush_preamp
xdec DP DN PRESETB VDD VSS taush_decision
* The buffer runs only once the preset has let go. A stale sample can pull DP close to VDD while the
* clamp holds DN there, and the buffer would then read a high state.
xbuf DP DN OUT PRESETB VDD VSS taush_buffer

* WIRE LOADS
* Estimated at 0.15 fF/um of Metal2 on the planned 120 um by 90 um floor plan. They go once the core is drawn.
cw_vsense VSENSE VSS 6f
cw_vref VREF VSS 6f
cw_hs HS VSS 6f
cw_hr HR VSS 6f
cw_dp DP VSS 3f
cw_dn DN VSS 3f
cw_out OUT VSS 5f
cw_ph1 PH1 VSS 15f
cw_ph1b PH1B VSS 15f
cw_ph2 PH2 VSS 15f
cw_ph2b PH2B VSS 15f
cw_decide DECIDE VSS 5f
cw_decideb DECIDEB VSS 5f
cw_presetb PRESETB VSS 5f
cw_tail TAIL VSS 4f
cw_lp LP VSS 3f
cw_ln LN VSS 3f
cw_casc CASC VSS 3f
.ends taush_core
