TAUSH buffer start-up, a 100 us supply ramp against a 10 ns step, in each decision state
.param vsense=0.25 vref=0.25
.include ../cells/taush.spice
.include fixture.spice
.include host_load.spice
.include inputs.spice

* TAIL CURRENT PROBE
* The extracted core keeps no device names, so a copy of the buffer's PMOS tail device carries its current here.
* Ideal buffers give the copy the tail's own terminal voltages, and nothing is drawn from the core.
esource copy_source 0 xdut.xcore.xbuf_spe 0 1
egate copy_gate 0 xdut.xcore.xbuf_bias 0 1
edrain copy_drain 0 xdut.xcore.xbuf_sp 0 1
vcopy copy_source copy_source_sense 0
xtail_copy copy_drain copy_gate copy_source_sense vdd sg13_lv_pmos w=1.2u l=0.3u ng=1

.control
set num_threads=1
save i(vcopy) v(xdut.xcore.xbuf_bias) v(out)
let vddv = @vdd[dc]
let vr = @vref_src[dc]
let ramps = vector(2)
let ramps[0] = 100u
let ramps[1] = 10n
let current = vector(4)
let bias = vector(4)
let run = 0

* Every supply, the bias current and EN rise together. The state is set by the input, 40 mV either way.
while run < 4
  let state = floor(run/2)
  let rise = ramps[run - 2*state]
  let vs = vr + (2*state - 1)*40m
  alter vsense_src dc = $&vs
  alter @vdd[pwl] = [ 0 0 $&rise $&vddv ]
  alter @vaux[pwl] = [ 0 0 $&rise $&vddv ]
  alter @ven_src[pwl] = [ 0 0 $&rise $&vddv ]
  alter @iibias[pwl] = [ 0 0 $&rise 0.25u ]
  let tstop = rise + 5u
  let tfrom = rise + 3u
  tran 1n $&tstop 0 10n
  meas tran buffer_current avg i(vcopy) from=$&tfrom to=$&tstop
  meas tran bias_node avg v(xdut.xcore.xbuf_bias) from=$&tfrom to=$&tstop
  let current[run] = buffer_current
  let bias[run] = bias_node
  let run = run + 1
end

let ratio_low = current[0]/current[1]
let ratio_high = current[2]/current[3]
let ua_low = current[1]*1e6
let ua_high = current[3]*1e6
echo "current_ratio = $&ratio_low"
echo "current_ratio = $&ratio_high"
echo "buffer_current_low_ua = $&ua_low"
echo "buffer_current_high_ua = $&ua_high"
let bias_low_ramp = bias[0]
let bias_low_step = bias[1]
let bias_high_ramp = bias[2]
let bias_high_step = bias[3]
echo "bias_node_low_ramp_v = $&bias_low_ramp"
echo "bias_node_low_step_v = $&bias_low_step"
echo "bias_node_high_ramp_v = $&bias_high_ramp"
echo "bias_node_high_step_v = $&bias_high_step"
rusage time
.endc
.end
