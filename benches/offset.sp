TAUSH trip midpoint by clocked bisection, one mismatch sample a run
.param vsense=0.25 vref=0.25
.include ../cells/taush.spice
.include fixture.spice
.include host_load.spice
.include inputs.spice

* CHIP TEMPERATURE
btemperature temperature 0 v=temper

.control
set num_threads=1
save v(out) v(temperature)
let k = 1
stop when time > 450n
tran 1n 100u 0 10n

* NOMINAL TRIP POINTS
* Each search starts in a 12.5 mV bracket about its corner's nominal trip point, half the hysteresis that the
* hysteresis bench gave there in the CI run of 8382fc3, the corner being told by its supply and temperature.
* Any other point takes typical's bracket. A trip point outside its bracket is still found, at the cost of more
* samples.
let supply = @vdd[dc]
let celsius = v(temperature)[length(v(temperature))-1]
let half = 9.3m
if supply < 1.1
  let half = 7.7m
  if celsius > 50
    let half = 11.4m
  end
end
if supply > 1.3
  let half = 9.6m
end
* The midpoint is judged against 15 mV, so each trip point is found to 0.25 mV.
let resolution = 0.25m
let first_upper_lo = half - 6.25m
let first_upper_hi = half + 6.25m
let first_lower_lo = -half - 6.25m
let first_lower_hi = -half + 6.25m
.include trip_search.ctl

if faults = 0
  echo "midpoint_mv = $&midpoint_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "midpoint_mv = failed"
  echo "hysteresis_mv = failed"
end
rusage time
.endc
.end
