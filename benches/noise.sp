TAUSH preamp input noise from .noise, an estimate, into its decision load
.param vcm=0.25
.include preamp_noise.spice

* HOST FLIP-FLOP ON OUT
xhost q qn clk out host host 0 sg13g2_dfrbp_1

* KNOWN ANSWER
* 10 kOhm into 0.5 pF integrates to sqrt(kT/C), 91 uV at 27 C.
vknown known_in 0 dc 0 ac 1
rknown known_in known_out 10k
cknown known_out 0 0.5p
btemper temper_c 0 v = temper

.control
set num_threads=1
.include preamp_noise.ctl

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
