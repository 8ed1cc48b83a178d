.subckt taush_clockgen CLK EN PH1 PH1B PH2 PH2B DECIDE DECIDEB PRESETB VDD VSS

* CLOCK GATING
XGATE clock_gated_bar CLK EN VDD VSS sg13g2_nand2_1
XGINV clock_gated clock_gated_bar VDD VSS sg13g2_inv_1
XCINV clock_bar CLK VDD VSS sg13g2_inv_1

* CROSS-COUPLED NAND PAIR
XN1 phase1_bar clock_gated delay2 VDD VSS sg13g2_nand2_1
XN2 phase2_bar clock_gated_bar delay1 VDD VSS sg13g2_nand2_1

* FEEDBACK DELAYS
* Only the rising edge of each delay output sets the non-overlap, so the slow devices are the
* first NMOS and the second PMOS. The other two are quick so the chain resets well inside a
* half period. Minimum width keeps the gate area, and with it the switched charge, small.
XD1AN delay1_mid phase1_bar VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1 ; about 2.5 ns fall into delay1_mid
XD1AP delay1_mid phase1_bar VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XD1BN delay1 delay1_mid VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD1BP delay1 delay1_mid VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ; about 2 ns rise into the NAND input
XD2AN delay2_mid phase2_bar VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1
XD2AP delay2_mid phase2_bar VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XD2BN delay2 delay2_mid VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD2BP delay2 delay2_mid VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1

* OUTPUT DRIVERS
XP1PRE phase1 phase1_bar VDD VSS sg13g2_inv_1
XP1 PH1 phase1_bar VDD VSS sg13g2_inv_1
XP1B PH1B phase1 VDD VSS sg13g2_inv_1
XP2PRE phase2 phase2_bar VDD VSS sg13g2_inv_1
XP2 PH2 phase2_bar VDD VSS sg13g2_inv_1
XP2B PH2B phase2 VDD VSS sg13g2_inv_1

* PRESET RELEASE
* Arming needs the raw clock low as well as PH2 high. A PH1 cut short by EN rising while CLK
* is high then never counts, and the PH2 that is still high just after such an EN edge cannot
* arm the sequence.
XARMS arm_set_bar EN clock_bar phase2 VDD VSS sg13g2_nand3_1
XARMQ arm arm_set_bar arm_bar VDD VSS sg13g2_nand2_1
XARMR arm_bar arm EN VDD VSS sg13g2_nand2_1

XSEENS seen_set_bar arm phase1 VDD VSS sg13g2_nand2_1
XSEENQ seen seen_set_bar seen_bar VDD VSS sg13g2_nand2_1
XSEENR seen_bar seen EN VDD VSS sg13g2_nand2_1

XRELS release_set_bar seen phase2 VDD VSS sg13g2_nand2_1
XRELQ release release_set_bar release_bar VDD VSS sg13g2_nand2_1
XRELR release_bar release EN VDD VSS sg13g2_nand2_1
XPRE PRESETB release VDD VSS sg13g2_buf_1

* DECISION PHASE
* The mirror gates follow the preamp in hold, and all the time while the preset holds the decision. At
* release they then carry the sample just taken, not one held from before EN rose.
XDEC DECIDE phase2_bar release VDD VSS sg13g2_nand2_1
XDECB DECIDEB DECIDE VDD VSS sg13g2_inv_1

.ends taush_clockgen
