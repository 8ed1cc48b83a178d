TAUSH 100-cycle slow ramp through both trip points at VREF 0.36 V
.param vref=0.36
.include ../cells/taush.spice
.include fixture.spice
.include host_load.spice

* SENSOR RAMP AND REFERENCE, 10 KOHM EACH
* 50 cycles up from -40 mV to +40 mV and 50 down, after two settling cycles.
vsense_src sense_src 0 pwl(0 {vref-0.04} 2u {vref-0.04} 52u {vref+0.04} 102u {vref-0.04})
rsense sense_src vsense 10k
vref_src ref_src 0 dc {vref}
rref ref_src vref 10k

.control
set num_threads=1
save v(out)
tran 1n 103u 0 10n
let vddv = @vdd[dc]
* Edges are counted over the whole run, the power-up included.
let high = v(out) gt vddv/2
let points = length(high)
let change = high[1,points-1] - high[0,points-2]
let rises = change gt 0.5
let falls = change lt -0.5
let rising_toggles = floor(mean(rises)*length(rises) + 0.5)
let falling_toggles = floor(mean(falls)*length(falls) + 0.5)
echo "rising_toggles = $&rising_toggles"
echo "falling_toggles = $&falling_toggles"
rusage time
.endc
.end
