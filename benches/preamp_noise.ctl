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
