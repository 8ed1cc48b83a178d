TAUSH comparator stages block bench

.param vcm=0.15
.param tripmode=1
.param tpre=3u
.param vup=0.009
.param vlo=-0.009
.option rshunt=1e12

* SUPPLIES
vdd vdd 0 {vdd}
vpre vddp 0 {vdd}
vdec vddd 0 {vdd}
vbuf vddb 0 {vdd}
ven en 0 {vdd}

* BIAS CURRENTS
* Tail from a PMOS mirror of 1:8, because an ideal source into the tail stalls the timestep at regeneration.
ibias pbias 0 0.25u
xmb pbias pbias vddp vddp sg13_lv_pmos w=1u l=2u ng=1
xmt1 tail pbias vddp vddp sg13_lv_pmos w=1u l=2u ng=1
xmt2 tail pbias vddp vddp sg13_lv_pmos w=1u l=2u ng=1
xmt3 tail pbias vddp vddp sg13_lv_pmos w=1u l=2u ng=1
xmt4 tail pbias vddp vddp sg13_lv_pmos w=1u l=2u ng=1
xmt5 tail pbias vddp vddp sg13_lv_pmos w=1u l=2u ng=1
xmt6 tail pbias vddp vddp sg13_lv_pmos w=1u l=2u ng=1
xmt7 tail pbias vddp vddp sg13_lv_pmos w=1u l=2u ng=1
xmt8 tail pbias vddp vddp sg13_lv_pmos w=1u l=2u ng=1
ilp vddp lp 0.1u
iln vddp ln 0.1u
icasc vddp casc 0.1u

* INPUTS
* Trip mode rides a slow triangle on INP - INN about vcm. Delay mode steps between held samples in track.
vtri tri 0 PWL(0 0.04 2u 0.04 2.5u 0 5u 0 35u 0.03 95u -0.03 125u 0)
vsp samp 0 PWL(0 0.15 2.05u 0.15 2.055u {vcm+(vup+0.005)/2} 3.05u {vcm+(vup+0.005)/2} 3.055u {vcm+(vlo-0.005)/2}
+ 4.05u {vcm+(vlo-0.005)/2} 4.055u {vcm+(vup+0.005)/2} 5.05u {vcm+(vup+0.005)/2} 5.055u 0.40
+ 6.05u 0.40 6.055u {vcm+(vlo-0.005)/2} 7.05u {vcm+(vlo-0.005)/2} 7.055u {vcm+(vup+vlo)/4+0.03}
+ 7.25u {vcm+(vup+vlo)/4+0.03} 7.255u {vcm+(vup+vlo)/4})
vsn samn 0 PWL(0 0.40 2.05u 0.40 2.055u {vcm-(vup+0.005)/2} 3.05u {vcm-(vup+0.005)/2} 3.055u {vcm-(vlo-0.005)/2}
+ 4.05u {vcm-(vlo-0.005)/2} 4.055u {vcm-(vup+0.005)/2} 5.05u {vcm-(vup+0.005)/2} 5.055u 0.15
+ 6.05u 0.15 6.055u {vcm-(vlo-0.005)/2} 7.05u {vcm-(vlo-0.005)/2} 7.055u {vcm-(vup+vlo)/4-0.03}
+ 7.25u {vcm-(vup+vlo)/4-0.03} 7.255u {vcm-(vup+vlo)/4})
binp inp 0 v={tripmode}*({vcm}+0.5*v(tri))+(1-{tripmode})*v(samp)
binn inn 0 v={tripmode}*({vcm}-0.5*v(tri))+(1-{tripmode})*v(samn)
bdiff diff 0 v=v(inp)-v(inn)

* PHASES THROUGH KIT CELLS
vclk clkb 0 PULSE({vdd} 0 0.5u 1n 1n 0.499u 1u)
bph ph2drv 0 v=(1-{tripmode})*v(clkb)*u(time-0.1u)
xiph ph2 ph2drv vdd 0 sg13g2_inv_1
xiphb ph2b ph2 vdd 0 sg13g2_inv_1
vpre0 prd 0 PWL(0 0 {tpre} 0 {tpre+1n} {vdd})
xipr1 prdb prd vdd 0 sg13g2_inv_1
xipr2 presetb prdb vdd 0 sg13g2_inv_1

* COMPARATOR
xpre inp inn dp dn tail lp ln casc ph2 ph2b vddp 0 taush_preamp
xdec dp dn presetb vddd 0 taush_decision
xbuf dp dn out en vddb 0 taush_buffer
xff q qn ph2b out vdd vdd 0 sg13g2_dfrbp_1

.control
save v(inp) v(inn) v(diff) v(dp) v(dn) v(out) v(ph2) v(tail) v(lp) v(ln) v(vdd) i(vdec) i(vbuf) i(vpre)

* TRIP POINTS AND LEVELS
tran 20n 125u
let half = v(vdd)[0]/2
meas tran out_preset find v(out) at=1.9u
meas tran out_released find v(out) at=4.9u
meas tran upper find v(diff) when v(out)=half rise=1 td=5u
meas tran lower find v(diff) when v(out)=half fall=1 td=36u
let upper_mv = 1000*upper
let lower_mv = 1000*lower
let hysteresis_mv = upper_mv - lower_mv
let midpoint_mv = (upper_mv + lower_mv)/2
echo "upper_mv = $&upper_mv"
echo "lower_mv = $&lower_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "midpoint_mv = $&midpoint_mv"
echo "out_preset_v = $&out_preset"
echo "out_released_v = $&out_released"
let vsdp = v(tail) - v(lp)
let vsdn = v(tail) - v(ln)
meas tran vsd_p find vsdp at=4.9u
meas tran vsd_n find vsdn at=4.9u
echo "pair_vsd_v = $&vsd_p $&vsd_n"
meas tran dp_high find v(dp) at=34.9u
meas tran dn_low find v(dn) at=34.9u
meas tran out_high find v(out) at=34.9u
meas tran idec_high find i(vdec) at=34.9u
meas tran ibuf_high find i(vbuf) at=34.9u
meas tran dp_low find v(dp) at=94.9u
meas tran dn_high find v(dn) at=94.9u
meas tran out_low find v(out) at=94.9u
meas tran idec_low find i(vdec) at=94.9u
meas tran ibuf_low find i(vbuf) at=94.9u
echo "node_high_state_v = $&dp_high $&dn_low"
echo "node_low_state_v = $&dp_low $&dn_high"
echo "out_high_v = $&out_high"
echo "out_low_v = $&out_low"
let ibuf_high_ua = -1e6*ibuf_high
let ibuf_low_ua = -1e6*ibuf_low
let idec_high_ua = -1e6*idec_high
let idec_low_ua = -1e6*idec_low
let isupply_ua = 2.2 + idec_low_ua + ibuf_low_ua
echo "ibuf_ua = $&ibuf_high_ua $&ibuf_low_ua"
echo "idec_ua = $&idec_high_ua $&idec_low_ua"
echo "isupply_low_ua = $&isupply_ua"

* CLOCKED DELAY
alterparam tripmode = 0
alterparam tpre = 0.3u
alterparam vup = $&upper
alterparam vlo = $&lower
reset
tran 1n 8u
let half = v(vdd)[0]/2
meas tran delay_rise_fs trig v(ph2) val=half rise=1 td=2.4u targ v(out) val=half rise=1 td=2.4u
meas tran delay_fall_band trig v(ph2) val=half rise=1 td=3.4u targ v(out) val=half fall=1 td=3.4u
meas tran delay_rise_band trig v(ph2) val=half rise=1 td=4.4u targ v(out) val=half rise=1 td=4.4u
meas tran delay_fall_fs trig v(ph2) val=half rise=1 td=6.4u targ v(out) val=half fall=1 td=6.4u
meas tran out_spike find v(out) at=7.99u
let d1 = 1e9*delay_rise_fs
let d2 = 1e9*delay_fall_band
let d3 = 1e9*delay_rise_band
let d4 = 1e9*delay_fall_fs
echo "delay_rise_fs_ns = $&d1"
echo "delay_fall_band_ns = $&d2"
echo "delay_rise_band_ns = $&d3"
echo "delay_fall_fs_ns = $&d4"
echo "out_after_spike_v = $&out_spike"
rusage time
.endc
.end
