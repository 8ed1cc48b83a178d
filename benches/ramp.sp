TAUSH 100-cycle slow ramp through both trip points at VREF 0.36 V
.param vref=0.36
.include ../cells/taush.spice
.include fixture.spice
.include host_load.spice

* SENSOR RAMP AND REFERENCE, 10 KOHM EACH
* 50 cycles up from -40 mV to +40 mV and 50 down, after two settling cycles.
vsense_src sense_src 0 pwl(0 {vref-0.04} 2u {vref-0.04} 52u {vref+0.04} 102u {vref-0.04})
rsense noisy vsense 10k
vref_src ref_src 0 dc {vref}
rref ref_src vref 10k

* INPUT NOISE
* The devices are silent in transient, so a Gaussian value is added in series with the sensor for each sample.
* It stands for the preamp input noise from .noise, at most 514 uV rms (slow_hot, noise bench of the CI run of
* c684ded), and the kT/C of both 0.5 pF hold capacitors, 145 uV at 105 C, which sum in quadrature to 534 uV.
* Benches share no results, so the figure is typed in for every corner. It is set to 600 uV because the rms of
* about 100 draws scatters by 7 % around it. trrandom draws from the run's seed (signoff's option seed=1), so
* every run sees the same sequence. Each value starts 250 ns into hold, so every track phase settles on its own.
.param noise_rms=600u
vnoise noisy sense_src dc 0 trrandom(2 1u 0.25u {noise_rms} 0)

.control
set num_threads=1
save v(out) v(noisy) v(sense_src)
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

* NOISE AS APPLIED
* Over the 102 values that samples 1 to 102 see.
let noise = v(noisy) - v(sense_src)
meas tran noise_rms rms noise from=0.25u to=102.25u
let noise_rms_uv = noise_rms*1e6
echo "input_noise_rms_uv = $&noise_rms_uv"
rusage time
.endc
.end
