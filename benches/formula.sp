TAUSH hysteresis against 2 n U_T ln(W_B / W_A), and the mirror ratio over the decision swing, in hold
.param vref=0.15

* SUPPLY, BIAS CURRENT AND HOLD PHASE
* DECIDE is held high as in hold, so the mirror gates follow the preamp loads.
vdd vdd 0 {vdd}
vhigh decide 0 {vdd}
vlow decideb 0 0
ven en 0 {vdd}
iibias ibias 0 0.25u
xbias ibias en tail_source lp_source ln_source casc vdd 0 taush_bias
vtail tail_source tail 0
vkeep lp_source lp 0
vkeepn ln_source ln 0
btemper temper_c 0 v = temper

* COMPARATOR IN HOLD
* The inputs stand for the held nodes, so no source resistance is in front of them.
vinp inp 0 dc {vref}
vinn inn 0 dc {vref}
xpre inp inn dp dn tail lp ln casc decide decideb vdd 0 taush_preamp
xdec dp dn vdd vdd 0 taush_decision

* MIRRORS INTO FORCED DECISION NODES
* A second preamp copy, its outputs held by sources, shows each mirror's gain over the swing of the decision
* nodes at a trip point.
vinp2 inp2 0 dc {vref}
vinn2 inn2 0 dc {vref}
ibias2 ibias2 0 0.25u
xbias2 ibias2 en tail2 lp2 ln2 casc2 vdd 0 taush_bias
xpre2 inp2 inn2 dp2 dn2 tail2 lp2 ln2 casc2 decide decideb vdd 0 taush_preamp
vdp2 dp2 0 dc {vdd}
edn dn_forced 0 dp2 0 1
vdn2 dn_forced dn2 0

.control
set num_threads=1
let vddv = @vdd[dc]
let vr = @vinn[dc]
save v(dp) v(dn) v(inp) v(inn) v(temper_c) i(vtail) i(vkeep) i(vdp2) i(vdn2)
save @n.xpre.xmip1.nsg13_lv_pmos[ids] @n.xpre.xmip1.nsg13_lv_pmos[gm]
save @n.xpre.xmin1.nsg13_lv_pmos[ids] @n.xpre.xmin1.nsg13_lv_pmos[gm]
save @n.xdec.xmap.nsg13_lv_pmos[ids] @n.xdec.xmap.nsg13_lv_pmos[gm]
save @n.xpre2.xmlp.nsg13_lv_nmos[ids] @n.xpre2.xmln.nsg13_lv_nmos[ids]

* TRIP POINTS
* Each sweep starts in the state that its trip point leaves, so the decision circuit holds until it flips.
let start = vr - 40m
let stop = vr + 40m
dc vinp $&start $&stop 0.1m
let difference = v(dp) - v(dn)
let sense = v(inp) - v(inn)
meas dc upper find sense when difference=0 cross=1
meas dc n_upper_id find @n.xpre.xmip1.nsg13_lv_pmos[ids] when difference=0 cross=1
meas dc n_upper_gm find @n.xpre.xmip1.nsg13_lv_pmos[gm] when difference=0 cross=1
meas dc celsius find v(temper_c) at=$&vr
meas dc tail_current find i(vtail) at=$&vr
meas dc keep_current find i(vkeep) at=$&vr
meas dc decision_id find @n.xdec.xmap.nsg13_lv_pmos[ids] at=$&start
meas dc decision_gm find @n.xdec.xmap.nsg13_lv_pmos[gm] at=$&start
let ut = 1.380649e-23*(celsius + 273.15)/1.602176634e-19
let n_upper = n_upper_id/(n_upper_gm*ut)
let tail_ua = abs(tail_current)*1e6
let keep_ua = abs(keep_current)*1e6
let decision_inversion = decision_gm*ut/decision_id
let upper_mv = upper*1000
set upper_text = "$&upper_mv"
set n_upper_text = "$&n_upper"
set ut_text = "$&ut"
set tail_text = "$&tail_ua"
set keep_text = "$&keep_ua"
set decision_text = "$&decision_inversion"

dc vinp $&stop $&start -0.1m
let difference = v(dp) - v(dn)
let sense = v(inp) - v(inn)
meas dc lower find sense when difference=0 cross=1
meas dc n_lower_id find @n.xpre.xmin1.nsg13_lv_pmos[ids] when difference=0 cross=1
meas dc n_lower_gm find @n.xpre.xmin1.nsg13_lv_pmos[gm] when difference=0 cross=1

* FORMULA
* The diode and cross-coupled pairs are 8 and 10 units. The flip needs a load current ratio of W_B / W_A, and the
* keep-alive current I_K in each load raises the input pair's ratio x to it:
* x = (r I_T + (r - 1) I_K) / (I_T - (r - 1) I_K), and the hysteresis is 2 n U_T ln(x).
let ratio_drawn = 10/8
let ut = $ut_text
let n_lower = n_lower_id/(n_lower_gm*ut)
let n = ($n_upper_text + n_lower)/2
let it = $tail_text
let ik = $keep_text
let x = (ratio_drawn*it + (ratio_drawn - 1)*ik)/(it - (ratio_drawn - 1)*ik)
let formula_mv = 2*n*ut*ln(x)*1000
let hysteresis_mv = $upper_text - lower*1000
let ratio = hysteresis_mv/formula_mv
echo "upper_mv = $upper_text"
let lower_mv = lower*1000
echo "lower_mv = $&lower_mv"
echo "n = $&n"
echo "tail_ua = $tail_text"
echo "keep_alive_ua = $keep_text"
echo "formula_mv = $&formula_mv"
echo "static_hysteresis_mv = $&hysteresis_mv"
echo "ratio = $&ratio"
echo "decision_gm_ut_over_id = $decision_text"
set lower_text = "$&lower"

* MIRROR GAIN OVER THE DECISION SWING
* At each trip point both forced decision nodes sweep from 0.35 V to 50 mV under the supply, which covers the low
* decision node at every corner. The spread is the largest change of either mirror's gain, in percent.
let sweep_top = vddv - 50m
set top_text = "$&sweep_top"
let level = vr + $upper_text/1000
alter vinp2 dc = $&level
dc vdp2 0.35 $top_text 10m
let gain_p = abs(i(vdp2)/@n.xpre2.xmlp.nsg13_lv_nmos[ids])
let gain_n = abs(i(vdn2)/@n.xpre2.xmln.nsg13_lv_nmos[ids])
let change_p = (vecmax(gain_p) - vecmin(gain_p))/mean(gain_p)*100
let change_n = (vecmax(gain_n) - vecmin(gain_n))/mean(gain_n)*100
let gain = mean(gain_p)
echo "mirror_gain = $&gain"
set upper_spread_text = "$&change_p $&change_n"

let level = vr + $lower_text
alter vinp2 dc = $&level
dc vdp2 0.35 $top_text 10m
let gain_p = abs(i(vdp2)/@n.xpre2.xmlp.nsg13_lv_nmos[ids])
let gain_n = abs(i(vdn2)/@n.xpre2.xmln.nsg13_lv_nmos[ids])
let change_p = (vecmax(gain_p) - vecmin(gain_p))/mean(gain_p)*100
let change_n = (vecmax(gain_n) - vecmin(gain_n))/mean(gain_n)*100
let gain = mean(gain_p)
echo "mirror_gain = $&gain"
let changes = vector(4)
compose changes values $upper_spread_text $&change_p $&change_n
let spread = vecmax(changes)
echo "mirror_spread_pct = $&spread"
rusage time
.endc
.end
