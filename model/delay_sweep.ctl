* DELAY AGAINST OVERDRIVE
* From the low state, each overdrive first rises past the upper trip point and then falls past the lower one,
* so each edge follows a sample about one hysteresis beyond the other trip point. The two far edges follow
* a sample at the other end of the input range. Runs on from the end of the trip search.
let overdrive = vector(6)
let overdrive[0] = 0.1m
let overdrive[1] = 0.3m
let overdrive[2] = 1m
let overdrive[3] = 3m
let overdrive[4] = 10m
let overdrive[5] = 50m
let far_overdrive = 5m
let count = 17
let seq_vs = vector(count)*0
let seq_vr = vector(count)*0 + vr
let seq_vs[0] = vr - span
let i = 0
dowhile i < 6
  let seq_vs[1 + 2*i] = vr + upper + overdrive[i]
  let seq_vs[2 + 2*i] = vr + lower - overdrive[i]
  let i = i + 1
end
let seq_vs[13] = 0.15
let seq_vr[13] = 0.40
let seq_vs[14] = vr + upper + far_overdrive
let seq_vs[15] = 0.40
let seq_vr[15] = 0.15
let seq_vs[16] = vr + lower - far_overdrive

* SAMPLES
let first = k
let i = 0
dowhile i le count
  let j = min(i, count - 1)
  let vs = seq_vs[j]
  let vrnow = seq_vr[j]
  alter vsense_src dc = $&vs
  alter vref_src dc = $&vrnow
  let tread = k*1u + 450n
  delete all
  stop when time > $&tread
  resume
  let k = k + 1
  let i = i + 1
end

* EDGES
* From the sampling edge (CLK falling at the pin) to OUT at half the supply. A failed measure keeps the
* value set before it, -1, which the bench script rejects.
let vhalf = vddv/2
let i = 1
dowhile i < count
  if i < 13
    let od = overdrive[floor((i - 1)/2)]*1000
  else
    let od = far_overdrive*1000
  end
  let tfrom = (first + i)*1u - 20n
  if i = 14
    let edge = -1
    meas tran edge trig v(clk) val=$&vhalf fall=1 td=$&tfrom targ v(out) val=$&vhalf rise=1 td=$&tfrom
    let edge_ns = edge*1e9
    echo "delay rising far $&od $&edge_ns"
  end
  if i = 16
    let edge = -1
    meas tran edge trig v(clk) val=$&vhalf fall=1 td=$&tfrom targ v(out) val=$&vhalf fall=1 td=$&tfrom
    let edge_ns = edge*1e9
    echo "delay falling far $&od $&edge_ns"
  end
  if i < 13
    if i - 2*floor(i/2) = 1
      let edge = -1
    meas tran edge trig v(clk) val=$&vhalf fall=1 td=$&tfrom targ v(out) val=$&vhalf rise=1 td=$&tfrom
      let edge_ns = edge*1e9
      echo "delay rising band $&od $&edge_ns"
    else
      let edge = -1
    meas tran edge trig v(clk) val=$&vhalf fall=1 td=$&tfrom targ v(out) val=$&vhalf fall=1 td=$&tfrom
      let edge_ns = edge*1e9
      echo "delay falling band $&od $&edge_ns"
    end
  end
  let i = i + 1
end
