TAUSH held differential value 400 ns into hold, and the bootstrap devices' largest terminal-pair voltage
.param vsense=0.40 vref=0.15
.param swsoa=1
.include ../cells/taush.spice
.include fixture.spice
.include host_load.spice
.include inputs.spice

.control
set num_threads=1
save v(sense_src) v(ref_src) v(xdut.xcore.hs) v(xdut.xcore.hr) v(vsense) v(vdd) v(xdut.ph1) v(xdut.ph1b) v(xdut.ph2) v(xdut.ph2b) v(xdut.xcore.xsense_gate) v(xdut.xcore.xsense_top) v(xdut.xcore.xsense_bottom) v(xdut.xcore.xsense_transfer) v(xdut.xcore.xsense_cascode) v(xdut.xcore.xsense_stack)
tran 1n 5u 0 10n

* HELD ERROR
* Cycles 3 and 4, each printed, against the source voltages ahead of the 10 kOhm resistors.
let held = v(xdut.xcore.hs) - v(xdut.xcore.hr)
let given = v(sense_src) - v(ref_src)
meas tran held3 find held at=3.4u
meas tran given3 find given at=3.4u
meas tran held4 find held at=4.4u
meas tran given4 find given at=4.4u
let error3 = (held3 - given3)*1000
let error4 = (held4 - given4)*1000
echo "error_mv = $&error3"
echo "error_mv = $&error4"

* TERMINAL-PAIR VOLTAGES OF THE SENSE SWITCH
* The spread between the highest and lowest of a device's four terminals, over the whole run.
let n_in = v(vsense)
let n_out = v(xdut.xcore.hs)
let n_gate = v(xdut.xcore.xsense_gate)
let n_top = v(xdut.xcore.xsense_top)
let n_bottom = v(xdut.xcore.xsense_bottom)
let n_transfer = v(xdut.xcore.xsense_transfer)
let n_cascode = v(xdut.xcore.xsense_cascode)
let n_vdd = v(vdd)
let n_vss = v(vdd)*0
let n_ph1 = v(xdut.ph1)
let n_ph2b = v(xdut.ph2b)
let spread = vecmax(max(max(n_in, n_gate), max(n_out, n_vss)) - min(min(n_in, n_gate), min(n_out, n_vss)))
let worst = spread
echo "xms_max_v = $&spread"
let spread = vecmax(max(n_gate, n_vss) - min(n_gate, n_vss))
echo "xmcg_max_v = $&spread"
let worst = max(worst, spread)
let spread = vecmax(max(max(n_vdd, n_ph2b), n_top) - min(min(n_vdd, n_ph2b), n_top))
echo "xmchg_max_v = $&spread"
let worst = max(worst, spread)
let spread = vecmax(max(max(n_bottom, n_gate), max(n_in, n_vss)) - min(min(n_bottom, n_gate), min(n_in, n_vss)))
echo "xmin_max_v = $&spread"
let worst = max(worst, spread)
let spread = vecmax(max(max(n_gate, n_transfer), n_top) - min(min(n_gate, n_transfer), n_top))
echo "xmxfer_max_v = $&spread"
let worst = max(worst, spread)
let spread = vecmax(max(max(n_transfer, n_ph1), max(n_bottom, n_vss)) - min(min(n_transfer, n_ph1), min(n_bottom, n_vss)))
echo "xmzn_max_v = $&spread"
let worst = max(worst, spread)
let spread = vecmax(max(max(n_transfer, n_ph1), n_top) - min(min(n_transfer, n_ph1), n_top))
echo "xmzh_max_v = $&spread"
let worst = max(worst, spread)
let spread = vecmax(max(max(n_gate, n_vdd), max(n_cascode, n_vss)) - min(min(n_gate, n_vdd), min(n_cascode, n_vss)))
echo "xmc_max_v = $&spread"
let worst = max(worst, spread)
echo "bootstrap_max_v = $&worst"
rusage time
.endc
.end
