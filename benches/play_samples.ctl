* SAMPLE SEQUENCE
* Plays the samples of seq_vs, seq_vr (source volts), seq_en (enable level) and seq_spike (a VSENSE level held
* from 150 ns to 300 ns into the track phase, or 0), from sample k on, and counts in errors each sample whose
* captured output differs from seq_exp (-1 is not checked). A miss also counts in enable_errors or
* spike_errors where seq_kind marks the sample 1 (enable case) or 2 (spike case).
* The host flip-flop is read 50 ns after it takes sample j - 1, early in the track phase of sample j, so one
* more sample is played at the end. Read later, with CLK low, its slave latch can be flipped in the
* simulation by a D edge that a long time step jumps over.
let vddv = @vdd[dc]
let count = length(seq_vs)
let first = k
let i = 0
dowhile i le count
  let j = min(i, count - 1)
  let vs = seq_vs[j]
  let vrnow = seq_vr[j]
  let ennow = seq_en[j]*vddv
  alter vsense_src dc = $&vs
  alter vref_src dc = $&vrnow
  alter ven_src dc = $&ennow
  let tcapture = k*1u - 450n
  delete all
  stop when time > $&tcapture
  resume
  if i > 0
    let captured = v(q)[length(v(q))-1] gt vddv/2
    if seq_exp[i-1] ge 0
      if captured ne seq_exp[i-1]
        let errors = errors + 1
        let missed = k - 1
        echo "missed sample $&missed: captured $&captured"
        if seq_kind[i-1] = 1
          let enable_errors = enable_errors + 1
        end
        if seq_kind[i-1] = 2
          let spike_errors = spike_errors + 1
        end
      end
    end
  end
  if seq_spike[j] ne 0
    let spike = seq_spike[j]
    let tspike = k*1u - 350n
    delete all
    stop when time > $&tspike
    resume
    alter vsense_src dc = $&spike
    let tspike = k*1u - 200n
    delete all
    stop when time > $&tspike
    resume
    alter vsense_src dc = $&vs
  end
  let tread = k*1u + 450n
  delete all
  stop when time > $&tread
  resume
  let k = k + 1
  let i = i + 1
end
