* TRIP SEARCH
* Clocked bisection of both trip points at the reference now set. It starts with the run stopped in a hold
* phase and sample k next to be set, and ends likewise. Each sample is read 450 ns after its sampling edge,
* when the next value is also set, 50 ns before the next track phase.
let vddv = @vdd[dc]
let vr = @vref_src[dc]
let span = 40m
let resolution = 0.1m
let lastsample = k + 60
let mode = 1
let restore = 1
let x = -span
let lo = -span
let hi = span
let upper = 0
let lower = 0
let faults = 0
let searchstart = k

let vs = vr + x
alter vsense_src dc = $&vs
dowhile mode < 3
  let tread = k*1u + 450n
  delete all
  stop when time > $&tread
  resume
  let o = v(out)[length(v(out))-1] gt vddv/2
  if restore = 1
    if o ne (mode - 1)
      let faults = faults + 1
    end
    let restore = 0
  else
    if o = (2 - mode)
      let restore = 1
      if mode = 1
        let hi = x
      else
        let lo = x
      end
    else
      if mode = 1
        let lo = x
      else
        let hi = x
      end
    end
  end
  if (hi - lo) le resolution
    if mode = 1
      let upper = (lo + hi)/2
      let lo = -span
      let hi = span
      let restore = 1
    else
      let lower = (lo + hi)/2
    end
    let mode = mode + 1
  end
  if restore = 1
    let x = (2*mode - 3)*span
  else
    let x = (lo + hi)/2
  end
  let vs = vr + x
  alter vsense_src dc = $&vs
  let k = k + 1
  if k > lastsample
    let faults = faults + 1
    let mode = 3
  end
end

let searched = k - searchstart
let upper_mv = upper*1000
let lower_mv = lower*1000
let hysteresis_mv = (upper - lower)*1000
let midpoint_mv = (upper + lower)*500
echo "search_samples = $&searched"
echo "search_faults = $&faults"
