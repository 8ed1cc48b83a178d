TAUSH power-on reset block bench
* SUPPLIES
* The reset has its own supply source, so that its current can be read. The supplies, IBIAS and EN rise
* together from zero.
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vpor vpor 0 dc {vdd} pwl(0 0 100n {vdd})
ven en 0 dc {vdd} pwl(0 0 100n {vdd})
iibias ibias 0 dc 0.25u pwl(0 0 100n 0.25u)

* IBIAS DIODE AND MIRROR LOADS
xbias ibias en tail lp ln casc vdd 0 taush_bias
vtail tail 0 0.75
vlp lp 0 0.3
vln ln 0 0.3
vcasc casc 0 0.5

* DEVICE UNDER TEST
* ENABLE drives the clock generator with its route, as in the top level. CLK is held low.
xpor en ibias enable vpor 0 taush_por
cw_enable enable 0 9f
vclk clk 0 0
xclock clk enable ph1 ph1b ph2 ph2b decide decideb presetb vdd 0 taush_clockgen

.control
set num_threads=1
save v(vdd) v(enable) i(vpor)
let vddv = @vdd[dc]

* FAST RAMP
* The fixture's 100 ns ramp. The preset sequence keeps the benches' timing if ENABLE is up by 0.45 us.
tran 1n 1u 0 10n
let half = v(enable) - 0.5*v(vdd)
meas tran release_fast when half=0 rise=last
let release_fast_ns = release_fast*1e9
echo "release_fast_ns = $&release_fast_ns"

* SLOW RAMP
alter @vdd[pwl] = [ 0 0 100u $&vddv ]
alter @vpor[pwl] = [ 0 0 100u $&vddv ]
alter @ven[pwl] = [ 0 0 100u $&vddv ]
alter @iibias[pwl] = [ 0 0 100u 0.25u ]
tran 10n 110u 0 50n
let half = v(enable) - 0.5*v(vdd)
meas tran release_time when half=0 rise=last
meas tran release_v find v(vdd) when half=0 rise=last
meas tran supply_current avg i(vpor) from=105u to=110u
let current_na = -supply_current*1e9

echo "release_v = $&release_v"
echo "current_na = $&current_na"
rusage time
.endc
.end
