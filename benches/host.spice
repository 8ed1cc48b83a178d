* HOST FLIP-FLOP
vhost host 0 dc {vdd} pwl(0 0 100n {vdd})
xhost q qn clk out host host 0 sg13g2_dfrbp_1
