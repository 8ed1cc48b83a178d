* TRIP SEARCH
* Clocked bisection of both trip points at the reference now set. It starts with the run stopped in a hold
* phase and sample k next to be set, and ends likewise. Each sample is read 450 ns after its sampling edge,
* when the next value is also set, 50 ns before the next track phase.
* The two searches share the samples: in the low state the next sample tests the upper trip point, in the
* high state the lower one, so a flip moves the other search on. A restore sample at the far end of the span
* sets the state only where one search is done and the other needs the other state.
* Each search starts in the bracket that the bench sets (first_upper_lo to first_upper_hi, first_lower_lo to
* first_lower_hi) and closes to the bench's resolution; trip_bracket.ctl gives the usual ones. A search that
* closes on an end of its bracket that it never tested goes on from there to the end of the span, so a trip
* point outside its bracket costs samples but is still found.
let vddv = @vdd[dc]
let vr = @vref_src[dc]
let span = 40m
let lastsample = k + 60
let upper_lo = first_upper_lo
let upper_hi = first_upper_hi
let lower_lo = first_lower_lo
let lower_hi = first_lower_hi
let upper_done = 0
let lower_done = 0
let upper = 0
let lower = 0
let faults = 0
let searchstart = k

* The first sample restores the low state. kind is 0 for a restore, 1 for an upper test, 2 for a lower one.
let kind = 0
let target = 0
let x = -span
let vs = vr + x
alter vsense_src dc = $&vs
dowhile (upper_done + lower_done) < 2
  let tread = k*1u + 450n
  delete all
  stop when time > $&tread
  resume
  let state = v(out)[length(v(out))-1] gt vddv/2

  if kind = 0
    if state ne target
      let faults = faults + 1
    end
  end
  if kind = 1
    if state = 1
      let upper_hi = x
    else
      let upper_lo = x
    end
  end
  if kind = 2
    if state = 0
      let lower_lo = x
    else
      let lower_hi = x
    end
  end
  if (upper_hi - upper_lo) le resolution
    let upper_done = 1
    if upper_hi eq first_upper_hi
      let upper_hi = span
      let upper_done = 0
    end
    if upper_lo eq first_upper_lo
      let upper_lo = -span
      let upper_done = 0
    end
  end
  if (lower_hi - lower_lo) le resolution
    let lower_done = 1
    if lower_hi eq first_lower_hi
      let lower_hi = span
      let lower_done = 0
    end
    if lower_lo eq first_lower_lo
      let lower_lo = -span
      let lower_done = 0
    end
  end

  let kind = 0
  if state = 0
    if upper_done = 0
      let kind = 1
      let x = (upper_lo + upper_hi)/2
    else
      let target = 1
      let x = span
    end
  else
    if lower_done = 0
      let kind = 2
      let x = (lower_lo + lower_hi)/2
    else
      let target = 0
      let x = -span
    end
  end
  let vs = vr + x
  alter vsense_src dc = $&vs
  let k = k + 1
  if k > lastsample
    let faults = faults + 1
    let upper_done = 1
    let lower_done = 1
  end
end

* A search that closed on an end of the span found no trip point.
if upper_hi ge span
  let faults = faults + 1
end
if upper_lo le -span
  let faults = faults + 1
end
if lower_hi ge span
  let faults = faults + 1
end
if lower_lo le -span
  let faults = faults + 1
end
let upper = (upper_lo + upper_hi)/2
let lower = (lower_lo + lower_hi)/2
let searched = k - searchstart
let upper_mv = upper*1000
let lower_mv = lower*1000
let hysteresis_mv = (upper - lower)*1000
let midpoint_mv = (upper + lower)*500
echo "search_samples = $&searched"
echo "search_faults = $&faults"
