.subckt taush_por EN IBIAS ENABLE VDD VSS

* SUPPLY DETECTOR
* The stack draws its share of IBIAS only once the supply exceeds a PMOS and an NMOS gate voltage near
* 1 uA per square, which tracks what the preamp and the decision circuit need over process and temperature.
* The mirrors are series units of the IBIAS diode's own 0.25u/1u so that their ratio holds at every corner.
XMB1 stack_top IBIAS source1 VDD sg13_lv_pmos w=0.25u l=1u ng=1 ; three units in series, 17 nA
XMB2 source1 IBIAS source2 VDD sg13_lv_pmos w=0.25u l=1u ng=1
XMB3 source2 IBIAS VDD VDD sg13_lv_pmos w=0.25u l=1u ng=1
XMD1 diode_gate diode_gate diode_p stack_top sg13_lv_pmos w=0.15u l=7u ng=1 ; 0.15u/14u in two halves
XMD2 diode_p diode_gate stack_top stack_top sg13_lv_pmos w=0.15u l=7u ng=1
XMN1 diode_gate diode_gate diode_n VSS sg13_lv_nmos w=0.15u l=7u ng=1 ; 0.15u/14u in two halves
XMN2 diode_n diode_gate VSS VSS sg13_lv_nmos w=0.15u l=7u ng=1

* COMPARISON
* sense falls once twice the stack current beats one more IBIAS share, so the supply is judged at half the
* stack's full current, where XMB still has headroom at slow_cold and 1.08 V.
XMS1 sense diode_gate sink VSS sg13_lv_nmos w=0.3u l=7u ng=1 ; twice XMN
XMS2 sink diode_gate VSS VSS sg13_lv_nmos w=0.3u l=7u ng=1
XML1 sense IBIAS load1 VDD sg13_lv_pmos w=0.25u l=1u ng=1 ; same as XMB
XML2 load1 IBIAS load2 VDD sg13_lv_pmos w=0.25u l=1u ng=1
XML3 load2 IBIAS VDD VDD sg13_lv_pmos w=0.25u l=1u ng=1

* HYSTERESIS
XMH1 sense diode_gate hysteresis_mid VSS sg13_lv_nmos w=0.15u l=7u ng=1 ; one more XMN once ready
XMH2 hysteresis_mid diode_gate hysteresis VSS sg13_lv_nmos w=0.15u l=7u ng=1
XMHS hysteresis ready VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* FAST RAMP
* XCK charges the stack within a 100 ns supply ramp, and on a 100 us ramp it adds about 2 nA. XCS holds sense
* at the supply while the supply rises fast, so ready starts low.
XCK VDD stack_top cap_cmim w=10u l=10u
XCS VDD sense cap_cmim w=2u l=2u

* OUTPUT
XIP ready sense VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XIN ready sense VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 ; long, since it leaks at fast_hot with sense low
XAND ENABLE EN ready VDD VSS sg13g2_and2_1

.ends taush_por
