* SUPPLIES
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
vhost host 0 {vdd}

* CLOCK, ENABLE AND BIAS CURRENT
* CLK starts in track, so the held nodes have a DC path at the operating point. Sample k is taken on the
* falling edge at k us.
vclk_src clk_src 0 pulse({vdd} 0 1u 1n 1n 499n 1u)
xclkbuf clk clk_src aux 0 sg13g2_buf_1
ven_src en_src 0 dc {vdd}
xenbuf en en_src aux 0 sg13g2_buf_1
iibias ibias 0 dc 0.25u

* DETECTOR AND HOST FLIP-FLOP
xdut vsense vref clk en ibias out vdd 0 taush
xhost q qn clk out host host 0 sg13g2_dfrbp_1
