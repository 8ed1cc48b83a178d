TAUSH sampling switch block bench

.param vsense=0.40 vlow=0.15 vstep=0.266 SWSOA=1
.param tcycle=1u

* SUPPLY AND CLOCK
* The supply ramps up from zero because the operating point of the clock loop fails at slow_cold.
vdd vdd 0 pwl(0 0 100n {vdd})
vclk clk 0 pulse(0 {vdd} 500n 1n 1n 499n {tcycle})

* NON-OVERLAP CLOCK
Xinvclk clkb clk vdd 0 sg13g2_inv_1
Xnand1 y1 clk f2 vdd 0 sg13g2_nand2_1
Xnand2 y2 clkb f1 vdd 0 sg13g2_nand2_1
Xdly1_1 d1_1 y1 vdd 0 sg13g2_dlygate4sd3_1
Xdly1_2 d1_2 d1_1 vdd 0 sg13g2_dlygate4sd3_1
Xdly1_3 d1_3 d1_2 vdd 0 sg13g2_dlygate4sd3_1
Xdly1_4 d1_4 d1_3 vdd 0 sg13g2_dlygate4sd3_1
Xdly1_5 d1_5 d1_4 vdd 0 sg13g2_dlygate4sd3_1
Xdly1_6 d1_6 d1_5 vdd 0 sg13g2_dlygate4sd3_1
Xdly1_7 d1_7 d1_6 vdd 0 sg13g2_dlygate4sd3_1
Xdly1_8 f1 d1_7 vdd 0 sg13g2_dlygate4sd3_1
Xdly2_1 d2_1 y2 vdd 0 sg13g2_dlygate4sd3_1
Xdly2_2 d2_2 d2_1 vdd 0 sg13g2_dlygate4sd3_1
Xdly2_3 d2_3 d2_2 vdd 0 sg13g2_dlygate4sd3_1
Xdly2_4 d2_4 d2_3 vdd 0 sg13g2_dlygate4sd3_1
Xdly2_5 d2_5 d2_4 vdd 0 sg13g2_dlygate4sd3_1
Xdly2_6 d2_6 d2_5 vdd 0 sg13g2_dlygate4sd3_1
Xdly2_7 d2_7 d2_6 vdd 0 sg13g2_dlygate4sd3_1
Xdly2_8 f2 d2_7 vdd 0 sg13g2_dlygate4sd3_1
Xph1 ph1 y1 vdd 0 sg13g2_inv_1
Xph1b ph1b ph1 vdd 0 sg13g2_inv_1
Xph2 ph2 y2 vdd 0 sg13g2_inv_1
Xph2b ph2b ph2 vdd 0 sg13g2_inv_1

* PHASE CURRENT SENSE FOR ONE SWITCH
vsph1 ph1 ph1_high 0
vsph1b ph1b ph1b_high 0
vsph2 ph2 ph2_high 0
vsph2b ph2b ph2b_high 0

* INPUTS THROUGH 10 KOHM
vhigh srchigh 0 {vsense}
rhigh srchigh inhigh 10k
vlowsrc srclow 0 {vlow}
rlow srclow inlow 10k
* The step source changes level in the hold phase before the fourth track phase.
vstepsrc srcstep 0 pulse({vsense-vstep} {vsense} 3200n 1n 1n 10u 20u)
rstep srcstep instep 10k

* SWITCHES UNDER TEST
Xhigh inhigh outhigh ph1_high ph1b_high ph2_high ph2b_high vdd 0 taush_switch
Xlow inlow outlow ph1 ph1b ph2 ph2b vdd 0 taush_switch
Xstep instep outstep ph1 ph1b ph2 ph2b vdd 0 taush_switch

.control
save vdd clk ph1 ph1b ph2 ph2b ph1_high ph1b_high ph2_high ph2b_high
save srchigh srclow srcstep inhigh outhigh inlow outlow instep outstep
save xhigh.gate xhigh.top xhigh.bottom xhigh.transfer xhigh.cascode xhigh.stack xlow.gate
save i(vsph1) i(vsph1b) i(vsph2) i(vsph2b)
tran 0.2n 5u
meas tran vsupply find v(vdd) at=1u
let vhalf = 0.5*vsupply

* CLOCK PHASES
meas tran tph1fall when v(ph1)=$&vhalf fall=1 td=3.9u
meas tran tph2rise when v(ph2)=$&vhalf rise=1 td=3.9u
meas tran tph2fall when v(ph2)=$&vhalf fall=1 td=3.4u
meas tran tph1rise when v(ph1)=$&vhalf rise=1 td=3.4u
let nonoverlap_fall_ns = (tph2rise - tph1fall)*1e9
let nonoverlap_rise_ns = (tph1rise - tph2fall)*1e9
echo "nonoverlap_fall_ns = $&nonoverlap_fall_ns"
echo "nonoverlap_rise_ns = $&nonoverlap_rise_ns"

* HELD ERROR 400 NS INTO HOLD
let thold = tph1fall + 400n
meas tran vheldhigh find v(outhigh) at=$&thold
meas tran vheldlow find v(outlow) at=$&thold
meas tran vsourcehigh find v(srchigh) at=$&thold
meas tran vsourcelow find v(srclow) at=$&thold
let held_error_high_mv = (vheldhigh - vsourcehigh)*1e3
let held_error_low_mv = (vheldlow - vsourcelow)*1e3
let held_error_diff_mv = held_error_high_mv - held_error_low_mv
echo "held_error_high_mv = $&held_error_high_mv"
echo "held_error_low_mv = $&held_error_low_mv"
echo "held_error_diff_mv = $&held_error_diff_mv"

* DROOP OVER THE HOLD
let tearly = tph1fall + 20n
let tlate = tph1fall + 490n
meas tran vearly find v(outhigh) at=$&tearly
meas tran vlate find v(outhigh) at=$&tlate
let droop_high_uv = (vlate - vearly)*1e6
echo "droop_high_uv = $&droop_high_uv"

* SWITCH VGS IN TRACK
let vgshigh = v(xhigh.gate)-v(inhigh)
let vgslow = v(xlow.gate)-v(inlow)
meas tran vgsfirst find vgshigh at=950n
meas tran vgslast find vgshigh at=4950n
meas tran vgslowfirst find vgslow at=950n
meas tran vgslowlast find vgslow at=4950n
meas tran vgatemax max v(xhigh.gate)
echo "vgs_track_high_first = $&vgsfirst"
echo "vgs_track_high_last = $&vgslast"
echo "vgs_track_low_first = $&vgslowfirst"
echo "vgs_track_low_last = $&vgslowlast"
echo "gate_max = $&vgatemax"

* STEP SETTLING
meas tran tstepstart when v(ph1)=$&vhalf rise=1 td=3.4u
meas tran vstepfinal find v(srcstep) at=4u
let vsettled = vstepfinal - 0.0005
meas tran tstepsettled when v(outstep)=$&vsettled rise=1 td=3.4u
let settle_ns = (tstepsettled - tstepstart)*1e9
echo "settle_ns = $&settle_ns"

* PHASE PIN CHARGE PER EDGE
meas tran qph1 integ i(vsph1) from=3.45u to=3.6u
meas tran qph1b integ i(vsph1b) from=3.95u to=4.1u
meas tran qph2 integ i(vsph2) from=3.95u to=4.1u
meas tran qph2b integ i(vsph2b) from=3.45u to=3.6u
let cin_ph1_ff = abs(qph1)/vsupply*1e15
let cin_ph1b_ff = abs(qph1b)/vsupply*1e15
let cin_ph2_ff = abs(qph2)/vsupply*1e15
let cin_ph2b_ff = abs(qph2b)/vsupply*1e15
echo "cin_ph1_ff = $&cin_ph1_ff"
echo "cin_ph1b_ff = $&cin_ph1b_ff"
echo "cin_ph2_ff = $&cin_ph2_ff"
echo "cin_ph2b_ff = $&cin_ph2b_ff"

* TERMINAL PAIRS OF THE 0.40 V SWITCH
let soa_ms = vecmax(abs(v(inhigh)-v(outhigh)))
let pair = vecmax(abs(v(xhigh.gate)-v(outhigh)))
let soa_ms = 0.5*(soa_ms+pair+abs(soa_ms-pair))
let pair = vecmax(abs(v(xhigh.gate)-v(inhigh)))
let soa_ms = 0.5*(soa_ms+pair+abs(soa_ms-pair))
let pair = vecmax(abs(v(xhigh.gate)))
let soa_ms = 0.5*(soa_ms+pair+abs(soa_ms-pair))
let pair = vecmax(abs(v(inhigh)))
let soa_ms = 0.5*(soa_ms+pair+abs(soa_ms-pair))
let pair = vecmax(abs(v(outhigh)))
let soa_ms = 0.5*(soa_ms+pair+abs(soa_ms-pair))
echo "soa_ms = $&soa_ms"
let soa_min = vecmax(abs(v(xhigh.bottom)-v(inhigh)))
let pair = vecmax(abs(v(xhigh.gate)-v(inhigh)))
let soa_min = 0.5*(soa_min+pair+abs(soa_min-pair))
let pair = vecmax(abs(v(xhigh.gate)-v(xhigh.bottom)))
let soa_min = 0.5*(soa_min+pair+abs(soa_min-pair))
let pair = vecmax(abs(v(xhigh.gate)))
let soa_min = 0.5*(soa_min+pair+abs(soa_min-pair))
let pair = vecmax(abs(v(xhigh.bottom)))
let soa_min = 0.5*(soa_min+pair+abs(soa_min-pair))
let pair = vecmax(abs(v(inhigh)))
let soa_min = 0.5*(soa_min+pair+abs(soa_min-pair))
echo "soa_min = $&soa_min"
let soa_mbot = vecmax(abs(v(xhigh.bottom)))
let pair = vecmax(abs(v(ph2_high)))
let soa_mbot = 0.5*(soa_mbot+pair+abs(soa_mbot-pair))
let pair = vecmax(abs(v(ph2_high)-v(xhigh.bottom)))
let soa_mbot = 0.5*(soa_mbot+pair+abs(soa_mbot-pair))
echo "soa_mbot = $&soa_mbot"
let soa_mchg = vecmax(abs(v(vdd)-v(xhigh.top)))
let pair = vecmax(abs(v(ph2b_high)-v(xhigh.top)))
let soa_mchg = 0.5*(soa_mchg+pair+abs(soa_mchg-pair))
let pair = vecmax(abs(v(ph2b_high)-v(vdd)))
let soa_mchg = 0.5*(soa_mchg+pair+abs(soa_mchg-pair))
echo "soa_mchg = $&soa_mchg"
let soa_mxfer = vecmax(abs(v(xhigh.gate)-v(xhigh.top)))
let pair = vecmax(abs(v(xhigh.transfer)-v(xhigh.top)))
let soa_mxfer = 0.5*(soa_mxfer+pair+abs(soa_mxfer-pair))
let pair = vecmax(abs(v(xhigh.transfer)-v(xhigh.gate)))
let soa_mxfer = 0.5*(soa_mxfer+pair+abs(soa_mxfer-pair))
echo "soa_mxfer = $&soa_mxfer"
let soa_mzn = vecmax(abs(v(xhigh.transfer)-v(xhigh.bottom)))
let pair = vecmax(abs(v(ph1_high)-v(xhigh.bottom)))
let soa_mzn = 0.5*(soa_mzn+pair+abs(soa_mzn-pair))
let pair = vecmax(abs(v(ph1_high)-v(xhigh.transfer)))
let soa_mzn = 0.5*(soa_mzn+pair+abs(soa_mzn-pair))
let pair = vecmax(abs(v(ph1_high)))
let soa_mzn = 0.5*(soa_mzn+pair+abs(soa_mzn-pair))
let pair = vecmax(abs(v(xhigh.transfer)))
let soa_mzn = 0.5*(soa_mzn+pair+abs(soa_mzn-pair))
let pair = vecmax(abs(v(xhigh.bottom)))
let soa_mzn = 0.5*(soa_mzn+pair+abs(soa_mzn-pair))
echo "soa_mzn = $&soa_mzn"
let soa_mzh = vecmax(abs(v(xhigh.transfer)-v(xhigh.top)))
let pair = vecmax(abs(v(ph1_high)-v(xhigh.top)))
let soa_mzh = 0.5*(soa_mzh+pair+abs(soa_mzh-pair))
let pair = vecmax(abs(v(ph1_high)-v(xhigh.transfer)))
let soa_mzh = 0.5*(soa_mzh+pair+abs(soa_mzh-pair))
echo "soa_mzh = $&soa_mzh"
let soa_mc = vecmax(abs(v(xhigh.gate)-v(xhigh.cascode)))
let pair = vecmax(abs(v(vdd)-v(xhigh.cascode)))
let soa_mc = 0.5*(soa_mc+pair+abs(soa_mc-pair))
let pair = vecmax(abs(v(vdd)-v(xhigh.gate)))
let soa_mc = 0.5*(soa_mc+pair+abs(soa_mc-pair))
let pair = vecmax(abs(v(vdd)))
let soa_mc = 0.5*(soa_mc+pair+abs(soa_mc-pair))
let pair = vecmax(abs(v(xhigh.gate)))
let soa_mc = 0.5*(soa_mc+pair+abs(soa_mc-pair))
let pair = vecmax(abs(v(xhigh.cascode)))
let soa_mc = 0.5*(soa_mc+pair+abs(soa_mc-pair))
echo "soa_mc = $&soa_mc"
let soa_md1 = vecmax(abs(v(xhigh.cascode)-v(xhigh.stack)))
let pair = vecmax(abs(v(ph1b_high)-v(xhigh.stack)))
let soa_md1 = 0.5*(soa_md1+pair+abs(soa_md1-pair))
let pair = vecmax(abs(v(ph1b_high)-v(xhigh.cascode)))
let soa_md1 = 0.5*(soa_md1+pair+abs(soa_md1-pair))
let pair = vecmax(abs(v(ph1b_high)))
let soa_md1 = 0.5*(soa_md1+pair+abs(soa_md1-pair))
let pair = vecmax(abs(v(xhigh.cascode)))
let soa_md1 = 0.5*(soa_md1+pair+abs(soa_md1-pair))
let pair = vecmax(abs(v(xhigh.stack)))
let soa_md1 = 0.5*(soa_md1+pair+abs(soa_md1-pair))
echo "soa_md1 = $&soa_md1"
let soa_md2 = vecmax(abs(v(xhigh.stack)))
let pair = vecmax(abs(v(ph1b_high)))
let soa_md2 = 0.5*(soa_md2+pair+abs(soa_md2-pair))
let pair = vecmax(abs(v(ph1b_high)-v(xhigh.stack)))
let soa_md2 = 0.5*(soa_md2+pair+abs(soa_md2-pair))
echo "soa_md2 = $&soa_md2"
let soa_mcg = vecmax(abs(v(xhigh.gate)))
echo "soa_mcg = $&soa_mcg"
let vsoa = soa_ms
let vsoa = 0.5*(vsoa+soa_min+abs(vsoa-soa_min))
let vsoa = 0.5*(vsoa+soa_mbot+abs(vsoa-soa_mbot))
let vsoa = 0.5*(vsoa+soa_mchg+abs(vsoa-soa_mchg))
let vsoa = 0.5*(vsoa+soa_mxfer+abs(vsoa-soa_mxfer))
let vsoa = 0.5*(vsoa+soa_mzn+abs(vsoa-soa_mzn))
let vsoa = 0.5*(vsoa+soa_mzh+abs(vsoa-soa_mzh))
let vsoa = 0.5*(vsoa+soa_mc+abs(vsoa-soa_mc))
let vsoa = 0.5*(vsoa+soa_md1+abs(vsoa-soa_md1))
let vsoa = 0.5*(vsoa+soa_md2+abs(vsoa-soa_md2))
let vsoa = 0.5*(vsoa+soa_mcg+abs(vsoa-soa_mcg))
echo "soa_max = $&vsoa"
rusage time

.endc
.end
