TAUSH clock to output with 5 mV of overdrive, both edges, from inside the band and from the far end
.param vsense=0.25 vref=0.25
.include ../cells/taush.spice
.include fixture.spice
.include host.spice
.include inputs.spice

.control
set num_threads=1
save v(out) v(clk) v(q) v(xdut.xcore.dp) v(xdut.xcore.dn)
let k = 1
stop when time > 450n
tran 1n 100u 0 10n
.include trip_bracket.ctl
.include trip_search.ctl
if faults > 0
  echo "clock_to_out_ns = failed"
end
echo "upper_mv = $&upper_mv"
echo "lower_mv = $&lower_mv"

* SEQUENCE
* Near: the sample before sits 2 mV inside the band. Far: it sits at the other end of the input range.
let upper = upper_mv/1000
let lower = lower_mv/1000
let seq_vs = vector(9)*0
let seq_vr = vector(9)*0 + vr
let seq_en = vector(9)*0 + 1
let seq_spike = vector(9)*0
let seq_exp = vector(9)*0 - 1
let seq_kind = vector(9)*0
let seq_vs[0] = vr - span
let seq_vs[1] = vr + upper - 2m
let seq_vs[2] = vr + upper + 5m
let seq_vs[3] = vr + lower + 2m
let seq_vs[4] = vr + lower - 5m
let seq_vs[5] = 0.15
let seq_vr[5] = 0.40
let seq_vs[6] = vr + upper + 5m
let seq_vs[7] = 0.40
let seq_vr[7] = 0.15
let seq_vs[8] = vr + lower - 5m
let seq_exp[0] = 0
let seq_exp[1] = 0
let seq_exp[2] = 1
let seq_exp[3] = 1
let seq_exp[4] = 0
let seq_exp[5] = 0
let seq_exp[6] = 1
let seq_exp[7] = 1
let seq_exp[8] = 0
let errors = 0
let enable_errors = 0
let spike_errors = 0
let base = k
.include play_samples.ctl
echo "sequence_errors = $&errors"

* EDGES
* Timed from the sampling edge (CLK falling at the pin) to OUT at half the supply.
let vhalf = vddv/2
let ddiff = v(xdut.xcore.dp) - v(xdut.xcore.dn)
let t_rise_near = (base + 2)*1u - 20n
let t_fall_near = (base + 4)*1u - 20n
let t_rise_far = (base + 6)*1u - 20n
let t_fall_far = (base + 8)*1u - 20n
meas tran rise_near trig v(clk) val=$&vhalf fall=1 td=$&t_rise_near targ v(out) val=$&vhalf rise=1 td=$&t_rise_near
meas tran fall_near trig v(clk) val=$&vhalf fall=1 td=$&t_fall_near targ v(out) val=$&vhalf fall=1 td=$&t_fall_near
meas tran rise_far trig v(clk) val=$&vhalf fall=1 td=$&t_rise_far targ v(out) val=$&vhalf rise=1 td=$&t_rise_far
meas tran fall_far trig v(clk) val=$&vhalf fall=1 td=$&t_fall_far targ v(out) val=$&vhalf fall=1 td=$&t_fall_far
meas tran cross_rise_far trig v(clk) val=$&vhalf fall=1 td=$&t_rise_far targ ddiff val=0 cross=1 td=$&t_rise_far
meas tran cross_fall_far trig v(clk) val=$&vhalf fall=1 td=$&t_fall_far targ ddiff val=0 cross=1 td=$&t_fall_far
let rise_near_ns = rise_near*1e9
let fall_near_ns = fall_near*1e9
let rise_far_ns = rise_far*1e9
let fall_far_ns = fall_far*1e9
let decision_rise_far_ns = cross_rise_far*1e9
let decision_fall_far_ns = cross_fall_far*1e9
echo "clock_to_out_ns = $&rise_near_ns"
echo "clock_to_out_ns = $&fall_near_ns"
echo "clock_to_out_ns = $&rise_far_ns"
echo "clock_to_out_ns = $&fall_far_ns"
echo "decision_slew_rise_far_ns = $&decision_rise_far_ns"
echo "decision_slew_fall_far_ns = $&decision_fall_far_ns"
rusage time
.endc
.end
