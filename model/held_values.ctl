* HELD VALUES
* Each searched sample's held nodes, read hold_read and hold_end after its sampling edge, against the sources
* ahead of the 10 kOhm resistors. The sources stay put from 550 ns before the edge to 450 ns after it. A
* failed measure leaves -1, which the bench script rejects.
let j = searchstart
dowhile j < search_end
  let tread = j*1u + hold_read
  let tend = j*1u + hold_end
  let source_sense = -1
  let source_ref = -1
  let sense_read = -1
  let ref_read = -1
  let sense_end = -1
  let ref_end = -1
  meas tran source_sense find v(sense_src) at=$&tread
  meas tran source_ref find v(ref_src) at=$&tread
  meas tran sense_read find v(xdut.xcore_hs) at=$&tread
  meas tran ref_read find v(xdut.xcore_hr) at=$&tread
  meas tran sense_end find v(xdut.xcore_hs) at=$&tend
  meas tran ref_end find v(xdut.xcore_hr) at=$&tend
  echo "held $&j $&source_sense $&source_ref $&sense_read $&ref_read $&sense_end $&ref_end"
  let j = j + 1
end
