TAUSH hysteresis by clocked bisection of both trip points
.param vsense=0.25 vref=0.25
.include ../cells/taush.spice
.include fixture.spice
.include inputs.spice

.control
set num_threads=1
save v(out) v(vsense) v(vref) v(xdut.tail) v(xdut.lp) v(xdut.ln)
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

rusage time
.endc
.end
