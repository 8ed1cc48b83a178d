* HOST FLIP-FLOP PIN LOAD
* The D and CLK pin capacitance of sg13g2_dfrbp_1, the largest in the ranges of the kit's Liberty views at
* slow, typical and fast. It stands in for the flip-flop in benches that never read Q, because the
* flip-flop's internal edges after every clock edge cost time points.
cd_host out 0 2.8f
cclk_host clk 0 3.4f

* The configuration's trtol=1 is there for the flip-flop's latches. Without them, trtol=3 gave the same offset
* midpoints for a quarter less CPU time.
.options trtol=3
