TAUSH hysteresis by clocked bisection of both trip points
.param vsense=0.25 vref=0.25
.include ../cells/taush.spice
.include fixture.spice
.include inputs.spice

.control
set num_threads=1
save v(out) v(vsense) v(vref) v(xdut.tail) v(xdut.lp) v(xdut.ln) v(xdut.xcore.xsense.gate) v(xdut.xcore.xref.gate)
let k = 1
stop when time > 450n
tran 1n 100u 0 10n
.include trip_search.ctl

if faults = 0
  echo "upper_mv = $&upper_mv"
  echo "lower_mv = $&lower_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "hysteresis_mv = failed"
end

* INPUT PAIR HEADROOM
let vsd_p = v(xdut.tail) - v(xdut.lp)
let vsd_n = v(xdut.tail) - v(xdut.ln)
let vsd_min_mv = 1000*min(vecmin(vsd_p), vecmin(vsd_n))
echo "input_pair_vsd_min_mv = $&vsd_min_mv"

* SWITCH DRIVE AT THE FIRST AND LAST TRACK PHASE
* The first track phase after the operating point has no boost yet, so the second one counts as the first.
let sense_drive = v(xdut.xcore.xsense.gate) - v(vsense)
let ref_drive = v(xdut.xcore.xref.gate) - v(vref)
let tfirst = 2u - 20n
let tlast = (k - 1)*1u - 20n
meas tran sense_vgs_start find sense_drive at=$&tfirst
meas tran sense_vgs_end find sense_drive at=$&tlast
meas tran ref_vgs_start find ref_drive at=$&tfirst
meas tran ref_vgs_end find ref_drive at=$&tlast
rusage time
.endc
.end
