* SUPPLIES
* Every supply and the bias current rise from zero over 100 ns. The operating point is then trivial, where
* at full supply it fails at slow_cold for some mismatch samples.
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vaux aux 0 dc {vdd} pwl(0 0 100n {vdd})
vhost host 0 dc {vdd} pwl(0 0 100n {vdd})

* CLOCK, ENABLE AND BIAS CURRENT
* CLK starts high, in track, and sample k is taken on its falling edge at k us.
vclk_src clk_src 0 pulse({vdd} 0 1u 1n 1n 499n 1u)
xclkbuf clk clk_src aux 0 sg13g2_buf_1
ven_src en_src 0 dc {vdd}
xenbuf en en_src aux 0 sg13g2_buf_1
iibias ibias 0 dc 0.25u pwl(0 0 100n 0.25u)

* DETECTOR AND HOST FLIP-FLOP
xdut vsense vref clk en ibias out vdd 0 taush
xhost q qn clk out host host 0 sg13g2_dfrbp_1
