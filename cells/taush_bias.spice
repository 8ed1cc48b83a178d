.subckt taush_bias IBIAS EN TAIL LP LN CASC VDD VSS

* REFERENCE DIODE
XMD IBIAS IBIAS VDD VDD sg13_lv_pmos w=1.25u l=1u ng=5 ; five 0.25u/1u units at 50 nA each

* MIRROR OUTPUTS
* Units are kept short because the drain step on EN rising kicks the gate line through the
* overlap capacitance. The kick grows as 1/L but the line recovers as L squared, so 1 um
* brings the tail back within 10 % in about 30 ns where 4 um units needed 400 ns.
XMT tail_drain IBIAS VDD VDD sg13_lv_pmos w=10u l=1u ng=40 ; 40 units for 2.0 uA, weak inversion for 0.15 V headroom
XMP lp_drain IBIAS VDD VDD sg13_lv_pmos w=0.5u l=1u ng=2 ; 2 units for 0.1 uA
XMN ln_drain IBIAS VDD VDD sg13_lv_pmos w=0.5u l=1u ng=2 ; 2 units for 0.1 uA
XMC casc_drain IBIAS VDD VDD sg13_lv_pmos w=0.5u l=1u ng=2 ; 2 units for 0.1 uA into the cascode replica

* OFF DUMMIES
* The mirror is drawn as one row of fingers in which every drain contact serves the two fingers beside it.
* Where a drain would otherwise serve one finger, an off finger with its gate at VDD fills the place.
XDUMMY_IBIAS IBIAS VDD VDD VDD sg13_lv_pmos w=0.25u l=1u ng=1 ; beside the fifth diode unit
XDUMMY_VDD VDD VDD VDD VDD sg13_lv_pmos w=0.25u l=1u ng=1 ; its mirror image across the diode
XDUMMY_LN ln_drain VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=2 ; one beside each XMN unit
XDUMMY_CASC casc_drain VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=2 ; one beside each XMC unit

* ENABLE SWITCHES
* The switches sit on the drain side so the shared gate line is never pulled to a rail.
XINV enable_bar EN VDD VSS sg13g2_inv_1
XST TAIL enable_bar tail_drain VDD sg13_lv_pmos w=2u l=0.5u ng=1 ; a few mV drop at 2 uA
XSP LP enable_bar lp_drain VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XSN LN enable_bar ln_drain VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XSC CASC enable_bar casc_drain VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

.ends taush_bias
