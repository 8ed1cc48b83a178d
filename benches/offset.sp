TAUSH trip midpoint by clocked bisection, one mismatch sample a run
.param vsense=0.25 vref=0.25
.include ../cells/taush.spice
.include fixture.spice
.include host_load.spice
.include inputs.spice

.control
set num_threads=1
save v(out)
let k = 1
stop when time > 450n
tran 1n 100u 0 10n
.include trip_search.ctl

if faults = 0
  echo "midpoint_mv = $&midpoint_mv"
else
  echo "midpoint_mv = failed"
end
rusage time
.endc
.end
