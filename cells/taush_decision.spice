.subckt taush_decision DP DN PRESETB VDD VSS

* DIODE PAIR (W_A, 9 units)
XMAP1 DP DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAP2 DP DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAP3 DP DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAP4 DP DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAP5 DP DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAP6 DP DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAP7 DP DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAP8 DP DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAP9 DP DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAN1 DN DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAN2 DN DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAN3 DN DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAN4 DN DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAN5 DN DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAN6 DN DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAN7 DN DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAN8 DN DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMAN9 DN DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1

* CROSS-COUPLED PAIR (W_B, 12 units)
* W_B/W_A is set by simulation for 17.5 mV of hysteresis at typical with the keep-alive on.
XMBP1 DP DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBP2 DP DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBP3 DP DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBP4 DP DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBP5 DP DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBP6 DP DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBP7 DP DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBP8 DP DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBP9 DP DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBP10 DP DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBP11 DP DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBP12 DP DN VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBN1 DN DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBN2 DN DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBN3 DN DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBN4 DN DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBN5 DN DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBN6 DN DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBN7 DN DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBN8 DN DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBN9 DN DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBN10 DN DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBN11 DN DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XMBN12 DN DP VDD VDD sg13_lv_pmos w=0.3u l=0.7u ng=1

* PRESET CLAMP
* Pulls DN to VDD, which takes the diode on that side out of conduction, so the clamp carries only the
* mirror current of DN and never fights a diode. The device on DP is an off dummy that balances the
* clamp's drain capacitance and leakage.
XMPRE DN PRESETB VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1
XMPRED DP VDD VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1

.ends taush_decision
