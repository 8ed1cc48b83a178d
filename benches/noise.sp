TAUSH preamp input noise from .noise, an estimate, into its decision load
.param vcm=0.25

* SUPPLY, BIAS CURRENT AND STATIC CLOCK
* CLK sits low, so the mirror gates connect to the preamp outputs as in every decision.
vdd vdd 0 {vdd}
vhost host 0 {vdd}
iibias ibias 0 dc 0.25u
ven en 0 dc {vdd}
vclk clk 0 dc 0
xclock clk en ph1 ph1b ph2 ph2b decide decideb presetb vdd 0 taush_clockgen
xbias ibias en tail lp ln casc vdd 0 taush_bias

* PREAMP INTO ITS DECISION LOAD
* The inputs stand for the held nodes, so no resistor is in front of them.
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm}
xpre inp inn dp dn tail lp ln casc decide decideb vdd 0 taush_preamp
xdec dp dn presetb vdd 0 taush_decision
xbuf dp dn out presetb vdd 0 taush_buffer
xhost q qn clk out host host 0 sg13g2_dfrbp_1

* KNOWN ANSWER
* 10 kOhm into 0.5 pF integrates to sqrt(kT/C), 91 uV at 27 C.
vknown known_in 0 dc 0 ac 1
rknown known_in known_out 10k
cknown known_out 0 0.5p
btemper temper_c 0 v = temper

.control
set num_threads=1

* PREAMP
* The output noise at the preamp outputs is band-limited by their own poles. It is referred to the input
* through the low-frequency gain, not integrated as an input density.
noise v(lp,ln) vinp dec 20 1 100g
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
set gain = "$&gain"
setplot noise2
let gain = $gain
let input_noise_uv = onoise_total/gain*1e6
echo "preamp_gain = $&gain"
echo "input_noise_uv = $&input_noise_uv"

* KNOWN ANSWER
op
let kelvin = v(temper_c) + 273.15
set kelvin = "$&kelvin"
noise v(known_out) vknown dec 20 1 100g
setplot noise4
let expected = sqrt(1.380649e-23*$kelvin/0.5e-12)
let known_uv = onoise_total*1e6
let known_error_pct = (onoise_total/expected - 1)*100
echo "ktc_check_uv = $&known_uv"
echo "ktc_check_error_pct = $&known_error_pct"
rusage time
.endc
.end
