TAUSH power-up with EN high and the clock running, buffer start-up and the samples that follow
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

* POWER-UP WITH EN HIGH
* EN is never held low and rises with aux through its buffer. CLK starts high, so the supply rises in a track
* phase, and the samples stay on the falling edges at whole microseconds.
alter @ven_start[pwl] = [ 0 0 1 0 ]
alter @vclk_src[pulse] = [ $&vddv 0 1u 1n 1n 499n 1u ]

* RUNS
* 100 ns ramps in the band and 40 mV beyond each trip point, 10 ns steps beyond each trip point, and 100 us
* ramps as the first, whose buffer current is compared with the steps'.
let rises = vector(8)
let offsets = vector(8)
let rises[0] = 100n
let rises[1] = 100n
let rises[2] = 100n
let rises[3] = 10n
let rises[4] = 10n
let rises[5] = 100u
let rises[6] = 100u
let rises[7] = 100u
let offsets[0] = -40m
let offsets[1] = 0
let offsets[2] = 40m
let offsets[3] = -40m
let offsets[4] = 40m
let offsets[5] = -40m
let offsets[6] = 0
let offsets[7] = 40m
let current = vector(8)
let bias = vector(8)
let wrong = 0
let run = 0

while run < 8
  let rise = rises[run]
  let offset = offsets[run]
  let vs = vr + offset
  alter vsense_src dc = $&vs
  alter @vdd[pwl] = [ 0 0 $&rise $&vddv ]
  alter @vaux[pwl] = [ 0 0 $&rise $&vddv ]
  alter @iibias[pwl] = [ 0 0 $&rise 0.25u ]
  let tstop = rise + 5u
  let tfrom = rise + 3u
  tran 1n $&tstop 0 10n

* A failed measure keeps the value of the run before. Each name is cleared first, so that a failure is an
* ngspice error on the line that uses it, which voids the run.
  unlet buffer_current
  unlet bias_node
  meas tran buffer_current avg i(vcopy) from=$&tfrom to=$&tstop
  meas tran bias_node avg v(xdut.xcore.xbuf_bias) from=$&tfrom to=$&tstop
  let current[run] = buffer_current
  let bias[run] = bias_node

* CAPTURED SAMPLES
* The host takes OUT on each rising CLK edge, half a microsecond after a sample, counted from 2 us after
* the supply has settled, since the preset sequence needs an arming, a track and a release phase. OUT must
* lie under 10 % of the supply in the band and below it, and over 90 % above it.
  let capture = (ceil((rise + 1.5u)/1u) + 0.5)*1u
  while capture < tstop
    unlet level
    meas tran level find v(out) at=$&capture
    let fraction = level/vddv
    let missed = (offset gt 0)*(fraction lt 0.9) + (offset le 0)*(fraction gt 0.1)
    if missed > 0
      let wrong = wrong + 1
      let at_us = capture*1e6
      let offset_mv = offset*1e3
      let rise_ns = rise*1e9
      echo "wrong sample at $&at_us us: rise $&rise_ns ns, input $&offset_mv mV, OUT at $&fraction of the supply"
    end
    let capture = capture + 1u
  end
  let run = run + 1
end

let ratio_low = current[5]/current[3]
let ratio_high = current[7]/current[4]
let ua_low = current[3]*1e6
let ua_high = current[4]*1e6
echo "current_ratio = $&ratio_low"
echo "current_ratio = $&ratio_high"
echo "buffer_current_low_ua = $&ua_low"
echo "buffer_current_high_ua = $&ua_high"
let bias_low_ramp = bias[5]
let bias_low_step = bias[3]
let bias_high_ramp = bias[7]
let bias_high_step = bias[4]
echo "bias_node_low_ramp_v = $&bias_low_ramp"
echo "bias_node_low_step_v = $&bias_low_step"
echo "bias_node_high_ramp_v = $&bias_high_ramp"
echo "bias_node_high_step_v = $&bias_high_step"
echo "wrong_samples = $&wrong"
rusage time
.endc
.end
