TAUSH whole-circuit function with the host flip-flop at VREF 0.15 V and 0.40 V
.param vsense=0.15 vref=0.15
.include ../cells/taush.spice
.include fixture.spice
.include host.spice
.include inputs.spice

.control
set num_threads=1
save v(out) v(q)
let errors = 0
let enable_errors = 0
let spike_errors = 0
let k = 1
stop when time > 450n
tran 1n 160u 0 10n
.include trip_bracket.ctl

let reference = 0
while reference < 2
  let level = 0.15 + 0.25*reference
  alter vref_src dc = $&level
  .include trip_search.ctl
  let errors = errors + faults
  echo "function_upper_mv = $&upper_mv"
  echo "function_lower_mv = $&lower_mv"

* STEPS
* In-band steps sit 2 mV inside each trip point, found just above, so that they hold for any hysteresis and
* midpoint that the rows allow. EN falls with 250 mV held and rises in the band while CLK is low. The sample
* held as EN falls is not checked, since EN takes OUT low 50 ns before the host flip-flop takes it. The spikes
* cross a trip point during track only and are never sampled.
  let upper = upper_mv/1000
  let lower = lower_mv/1000
  let middle = (upper + lower)/2
  let inside = (upper - lower)/2 - 2m
  let count = 21
  let seq_vs = vector(count)*0 + vr + middle
  let seq_vr = vector(count)*0 + vr
  let seq_en = vector(count)*0 + 1
  let seq_spike = vector(count)*0
  let seq_exp = vector(count)*0
  let seq_kind = vector(count)*0
  let seq_vs[0] = vr - span
  let seq_vs[1] = vr + upper + 3m
  let seq_exp[1] = 1
  let seq_vs[2] = vr + middle - inside
  let seq_exp[2] = 1
  let seq_vs[3] = vr + middle + inside
  let seq_exp[3] = 1
  let seq_vs[4] = vr + lower - 3m
  let seq_vs[5] = vr + middle + inside
  let seq_vs[6] = vr + middle - inside
  let seq_vs[7] = vr + span
  let seq_exp[7] = 1
  let seq_vs[8] = vr - span
  let seq_spike[9] = vr + 30m
  let seq_kind[9] = 2
  let seq_vs[10] = vr + span
  let seq_exp[10] = 1
  let seq_spike[11] = vr - 30m
  let seq_kind[11] = 2
  let seq_exp[11] = 1
  let seq_vs[12] = vr + span
  let seq_exp[12] = 1
  let seq_vs[13] = 0.40
  let seq_vr[13] = 0.15
  let seq_exp[13] = -1
  let seq_en[14] = 0
  let seq_en[15] = 0
  let seq_kind[14] = 1
  let seq_kind[15] = 1
  let seq_kind[16] = 1
  let seq_kind[17] = 1
  let seq_kind[18] = 1
  let seq_vs[19] = vr + upper + 3m
  let seq_exp[19] = 1
  let seq_vs[20] = vr - span
  .include play_samples.ctl
  let reference = reference + 1
end

echo "errors = $&errors"
echo "enable_errors = $&enable_errors"
echo "spike_errors = $&spike_errors"
rusage time
.endc
.end
