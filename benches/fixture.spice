* SUPPLIES
* Every supply and the bias current rise from zero over 100 ns. The operating point is then trivial, where
* at full supply it fails at slow_cold for some mismatch samples.
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vaux aux 0 dc {vdd} pwl(0 0 100n {vdd})

* CLOCK, ENABLE AND BIAS CURRENT
* Sample k is taken on the falling edge of CLK at k us. EN is held low for the first 300 ns, as a host
* would while the supply comes up, so the preset holds OUT low until the end of the first full track
* phase. ven_src stays the source that the benches alter.
vclk_src clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
xclkbuf clk clk_src aux 0 sg13g2_buf_1
ven_src en_held 0 dc {vdd}
ven_start en_src en_held pwl(0 {-vdd} 300n {-vdd} 301n 0)
xenbuf en en_src aux 0 sg13g2_buf_1
iibias ibias 0 dc 0.25u pwl(0 0 100n 0.25u)

* DETECTOR
* OUT and CLK are loaded by host.spice, the host flip-flop, or by host_load.spice, its pin capacitance.
xdut vsense vref clk en ibias out vdd 0 taush
