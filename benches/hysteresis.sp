TAUSH hysteresis by clocked bisection of both trip points
.param vsense=0.25 vref=0.25
.include ../cells/taush.spice
.include fixture.spice
.include host_load.spice
.include inputs.spice

.control
set num_threads=1
save v(out) v(vsense) v(vref) v(xdut.tail) v(xdut.lp) v(xdut.ln) v(xdut.xcore.xsense_gate) v(xdut.xcore.xref_gate)
let k = 1
stop when time > 450n
tran 1n 100u 0 10n
.include trip_bracket.ctl
.include trip_search.ctl

if faults = 0
  echo "upper_mv = $&upper_mv"
  echo "lower_mv = $&lower_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "hysteresis_mv = failed"
end

* INPUT PAIR HEADROOM
* Over the trip search only, from the first track phase to the last sample read. Power-up and EN low, when the
* tail is off, are left out.
let vsd_p = v(xdut.tail) - v(xdut.lp)
let vsd_n = v(xdut.tail) - v(xdut.ln)
let tstart = searchstart*1u - 0.5u
let tend = (k - 1)*1u + 450n
meas tran vsd_p_min min vsd_p from=$&tstart to=$&tend
meas tran vsd_n_min min vsd_n from=$&tstart to=$&tend
let vsd_min_mv = 1000*min(vsd_p_min, vsd_n_min)
echo "input_pair_vsd_min_mv = $&vsd_min_mv"

* SWITCH DRIVE AT THE FIRST AND LAST TRACK PHASE
* The nets inside the switches are named as the extraction names them. The first track phase after power-up has
* no boost yet, so the second one counts as the first.
let sense_drive = v(xdut.xcore.xsense_gate) - v(vsense)
let ref_drive = v(xdut.xcore.xref_gate) - v(vref)
let tfirst = 2u - 20n
let tlast = (k - 1)*1u - 20n
meas tran sense_vgs_start find sense_drive at=$&tfirst
meas tran sense_vgs_end find sense_drive at=$&tlast
meas tran ref_vgs_start find ref_drive at=$&tfirst
meas tran ref_vgs_end find ref_drive at=$&tlast

rusage time
.endc
.end
