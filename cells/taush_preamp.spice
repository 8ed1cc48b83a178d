.subckt taush_preamp INP INN DP DN TAIL LP LN CASC DECIDE DECIDEB VDD VSS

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
* W/L of 1 puts V_GS near 0.2 V at fast_hot, so the diode is well into saturation there, and still leaves the
* input pair 170 mV of V_SD at 0.15 V inputs.
XMLP LP LP VSS VSS sg13_lv_nmos w=4u l=4u ng=2
XMLN LN LN VSS VSS sg13_lv_nmos w=4u l=4u ng=2

* MIRROR SWITCHES
* Closed in hold and while the preset holds the decision circuit. In track the two mirror gates are shorted
* together instead, so an unsampled spike cannot reach the decision circuit, the equal currents hold its state,
* and the next decision starts from the midpoint rather than from the far end of the range.
XMSP GP DECIDE LP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSPB GP DECIDEB LP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSN GN DECIDE LN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSNB GN DECIDEB LN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEQ GP DECIDEB GN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEQB GP DECIDE GN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* 1:2 MIRRORS
* The cascode holds each mirror's drain near the diode's V_GS over the whole decision swing. Without it the
* weak-inversion output conductance made the 1:2 act as 1:2.4 to 1:3.6.
XMMP SP GP VSS VSS sg13_lv_nmos w=8u l=4u ng=4
XMMN SN GN VSS VSS sg13_lv_nmos w=8u l=4u ng=4
XMCP DP CASC SP VSS sg13_lv_nmos w=4u l=0.5u ng=2 ; small gate area, so the bias line settles within 200 ns of EN
XMCN DN CASC SN VSS sg13_lv_nmos w=4u l=0.5u ng=2

* CASCODE BIAS
* A replica stack at 0.1 uA puts CASC at the diode's V_GS plus the cascode's V_GS, near the trip-point current
* density of each.
XMBC CASC CASC BM VSS sg13_lv_nmos w=0.4u l=1u ng=1
XMBM BM BM VSS VSS sg13_lv_nmos w=0.5u l=5u ng=1

.ends taush_preamp
