.subckt taush_switch VIN VOUT PH1 PH1B PH2 PH2B VDD VSS

* SAMPLING SWITCH AND HOLD
* Kept small for low charge injection, it still settles a full-range step in about 65 ns.
XMS VIN gate VOUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* Hold capacitor, 0.5 pF
XCH VOUT VSS cap_cmim w=18.25u l=18.25u
* The 10 kOhm source alone cannot absorb the charge pushed into VIN at the sampling edge,
* so 0.22 pF is placed on the input to keep the kick inside the held error budget.
XCIN VIN VSS cap_cmim w=12u l=12u

* BOOST CAPACITOR
* The boost is set near 0.85 VDD by XCB (0.15 pF) against the gate node load, mostly XMCG.
XCB top bottom cap_cmim w=10u l=10u
* Gate node load is a PMOS because an NMOS of the same area tunnels ten times more at fast_hot.
XMCG gate VSS gate gate sg13_lv_pmos w=1.6u l=1u ng=1
* Smallest MIM, keeps the phase edges from lifting the floating boost capacitor
XCBOT bottom VSS cap_cmim w=7u l=7u

* HOLD PHASE RECHARGE
* Long channel for low leakage out of VIN in track
XMBOT bottom PH2 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
* Long channel because top sits up to 0.2 V above VDD in track
XMCHG VDD PH2B top top sg13_lv_pmos w=0.5u l=1u ng=1

* TRACK PHASE TRANSFER
* Same size as XMS
XMIN bottom gate VIN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* Wide enough for the gate to follow top within a nanosecond
XMXFER gate transfer top top sg13_lv_pmos w=1u l=0.13u ng=1
* Holds the transfer gate at the input level in track
XMZN transfer PH1 bottom VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* Turns XMXFER off before the discharge starts, long enough to leak little in track
XMZH transfer PH1 top top sg13_lv_pmos w=0.3u l=0.5u ng=1

* GATE DISCHARGE
* Cascode at VDD keeps the stack below under VDD
XMC gate VDD cascode VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* Stacked pair for low leakage in track, discharges the gate in about 1 ns
XMD1 cascode PH1B stack VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMD2 stack PH1B VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

.ends taush_switch
