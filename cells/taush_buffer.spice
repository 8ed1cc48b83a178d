.subckt taush_buffer INP INN OUT EN VDD VSS

* ENABLE
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* PMOS HALF
XMPE SPE ENB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMPT SP BIAS SPE VDD sg13_lv_pmos w=1.2u l=0.3u ng=1
XMPL BIAS INN SP VDD sg13_lv_pmos w=1.2u l=0.3u ng=1
XMPR AMP INP SP VDD sg13_lv_pmos w=1.2u l=0.3u ng=1

* NMOS HALF
* Narrow, so that the tail and the input device in series stay nearly off with the gate at the low decision node
* (about 0.9 V at fast_hot). At 2 um long they load DP and DN with a third of the gate area of 6 um devices, which
* took 20 ns off clock to output at slow_hot.
XMNL BIAS INN SN VSS sg13_lv_nmos w=0.15u l=2u ng=1
XMNR AMP INP SN VSS sg13_lv_nmos w=0.15u l=2u ng=1
XMNT1 SN BIAS SNM1 VSS sg13_lv_nmos w=0.15u l=2u ng=1
XMNT2 SNM1 BIAS SNE VSS sg13_lv_nmos w=0.15u l=2u ng=1
XMNE SNE EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* OUTPUT INVERTER
XMPU AMP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMOP OUT AMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* Long NMOS because the amplifier's low level reaches about 0.4 V at fast_hot, which would otherwise
* draw crowbar current.
XMON OUT AMP VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1

.ends taush_buffer
