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

.ends taush_core
