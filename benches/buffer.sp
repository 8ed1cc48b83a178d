TAUSH output levels in both decision states, the buffer driven by the real decision circuit
.param vsense=0.21 vref=0.25
.include ../cells/taush.spice
.include fixture.spice
.include host_load.spice
.include inputs.spice

.control
set num_threads=1
save v(out) v(xdut.xcore.dp) v(xdut.xcore.dn)
stop when time > 3.45u
tran 1n 5u 0 10n
let vs = @vref_src[dc] + 40m
alter vsense_src dc = $&vs
delete all
resume

* Sample 3 at -40 mV and sample 4 at +40 mV, each read late in its hold phase.
let vddv = @vdd[dc]
meas tran out_low find v(out) at=3.45u
meas tran out_high find v(out) at=4.45u
meas tran dp_low find v(xdut.xcore.dp) at=3.45u
meas tran dn_low find v(xdut.xcore.dn) at=3.45u
meas tran dp_high find v(xdut.xcore.dp) at=4.45u
meas tran dn_high find v(xdut.xcore.dn) at=4.45u
let low_fraction = out_low/vddv
let high_fraction = out_high/vddv
echo "low_fraction = $&low_fraction"
echo "high_fraction = $&high_fraction"
rusage time
.endc
.end
