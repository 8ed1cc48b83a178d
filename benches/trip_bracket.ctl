* USUAL SEARCH BRACKETS
* The upper search starts from 0 to 25 mV and the lower one from -25 mV to 0, which take 8 samples each to
* 0.1 mV where the whole span takes 10.
let resolution = 0.1m
let first_upper_lo = 0
let first_upper_hi = 25m
let first_lower_lo = -25m
let first_lower_hi = 0
