.subckt taush_decision DP DN PRESETB VDD VSS

* DIODE PAIR (W_A, 8 units of 0.15u/1u)
* Short narrow units keep the node capacitance near 25 fF, which sets the regeneration delay. Longer or wider
* units in weak inversion flip further from the width ratio at fast_hot, not closer.
XMAP DP DP VDD VDD sg13_lv_pmos w=1.2u l=1u ng=8
XMAN DN DN VDD VDD sg13_lv_pmos w=1.2u l=1u ng=8

* CROSS-COUPLED PAIR (W_B, 10 units)
* W_B/W_A of 1.25 gives about 18 mV of hysteresis at typical with the keep-alive current.
XMBP DP DN VDD VDD sg13_lv_pmos w=1.5u l=1u ng=10
XMBN DN DP VDD VDD sg13_lv_pmos w=1.5u l=1u ng=10

* PRESET CLAMP
* Pulls DN to VDD, which takes the diode on that side out of conduction, so the clamp carries only the
* mirror current of DN and never fights a diode. The device on DP is an off dummy that balances the
* clamp's drain capacitance and leakage.
XMPRE DN PRESETB VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1
XMPRED DP VDD VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1

.ends taush_decision
