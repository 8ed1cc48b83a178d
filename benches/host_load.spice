* HOST FLIP-FLOP PIN LOAD
* The D and CLK pin capacitance of sg13g2_dfrbp_1, the largest in the ranges of the kit's Liberty views at
* slow, typical and fast. It stands in for the flip-flop in benches that never read Q, because the
* flip-flop's internal edges after every clock edge cost time points.
cd_host out 0 2.8f
cclk_host clk 0 3.4f

* The configuration's trtol=1 is there for the flip-flop's latches. Without them, trtol=7 gives the same trip
* points for about a quarter less CPU time than trtol=3. chgtol=1e-15 holds the step on nodes of a few femtofarads
* of the macro's extraction. Without it, with trtol=7, 3 of 60 offset runs at slow_cold stopped on a collapsed time
* step as the power-on reset let go, 0.4 us into the run. With it all 60 passed, and all 60 at fast_hot.
.options trtol=7 chgtol=1e-15
