TAUSH supply power at 1 MS/s, and the supply current with EN low
.param vsense=0.27 vref=0.25
.include ../cells/taush.spice
.include fixture.spice
.include host_load.spice
.include inputs.spice

.control
set num_threads=1
save i(vdd) v(out)
stop when time > 8.45u
tran 1n 14u 0 10n
alter ven_src dc = 0
delete all
resume

* Whole cycles only, after the preset has released and the bias has settled.
let vddv = @vdd[dc]
meas tran supply_enabled avg i(vdd) from=3u to=8u
meas tran supply_disabled avg i(vdd) from=11u to=14u
let power_uw = -supply_enabled*vddv*1e6
let disabled_ua = -supply_disabled*1e6
let disabled_excess_ua = disabled_ua - 0.25
echo "power_uw = $&power_uw"
echo "disabled_ua = $&disabled_ua"
echo "disabled_excess_ua = $&disabled_excess_ua"
rusage time
.endc
.end
