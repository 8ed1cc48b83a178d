.subckt taush_preamp INP INN DP DN TAIL LP LN DECIDE DECIDEB VDD VSS

* INPUT PAIR
* Four units a side for a common-centroid array, 16 um2 a side for 0.8 mV sigma.
* The n-well is the tail, so the pair has no body effect and V_SG stays low at 0.40 V inputs.
XMIP1 LP INP TAIL TAIL sg13_lv_pmos w=4u l=1u ng=1
XMIP2 LP INP TAIL TAIL sg13_lv_pmos w=4u l=1u ng=1
XMIP3 LP INP TAIL TAIL sg13_lv_pmos w=4u l=1u ng=1
XMIP4 LP INP TAIL TAIL sg13_lv_pmos w=4u l=1u ng=1
XMIN1 LN INN TAIL TAIL sg13_lv_pmos w=4u l=1u ng=1
XMIN2 LN INN TAIL TAIL sg13_lv_pmos w=4u l=1u ng=1
XMIN3 LN INN TAIL TAIL sg13_lv_pmos w=4u l=1u ng=1
XMIN4 LN INN TAIL TAIL sg13_lv_pmos w=4u l=1u ng=1

* DIODE LOADS
* W/L of 8 keeps the loads in weak inversion, which leaves the pair V_SD well above 4 U_T at 0.15 V inputs.
XMLP LP LP VSS VSS sg13_lv_nmos w=14u l=1.75u ng=2
XMLN LN LN VSS VSS sg13_lv_nmos w=14u l=1.75u ng=2

* MIRROR SWITCHES
* Closed in hold and while the preset holds the decision circuit. In track each mirror gate keeps its last
* value on its own capacitance, so an input spike that is never sampled cannot reach the decision circuit.
XMSP GP DECIDE LP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSPB GP DECIDEB LP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSN GN DECIDE LN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSNB GN DECIDEB LN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* 1:2 MIRRORS
XMMP DP GP VSS VSS sg13_lv_nmos w=28u l=1.75u ng=4
XMMN DN GN VSS VSS sg13_lv_nmos w=28u l=1.75u ng=4

.ends taush_preamp
