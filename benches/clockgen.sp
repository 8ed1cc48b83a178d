TAUSH clock generator block bench
vdd vdd 0 {vdd}
vddcg vddcg 0 {vdd}

* STIMULUS
* EN rises at 2.7 us with CLK low, falls at 6.2 us inside a PH1, and rises again at 8.2 us
* with CLK high, which gives a partial PH1 from 8.2 to 8.5 us.
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
xclkbuf clk clk_source vdd 0 sg13g2_buf_1
ven en 0 pwl(0 0 2.7u 0 2.701u {vdd} 6.2u {vdd} 6.201u 0 8.2u 0 8.201u {vdd})

* DEVICE UNDER TEST
xcg clk en ph1 ph1b ph2 ph2b decide decideb presetb vddcg 0 taush_clockgen

* LOADS
* 60 fF per line for two bootstrapped switches, 10 fF more on PH2 and PH2B for the preamp gates.
cph1 ph1 0 60f
cph1b ph1b 0 60f
cph2 ph2 0 70f
cph2b ph2b 0 70f
cpre presetb 0 5f

.tran 1n 11u

.control
save v(vdd) v(clk) v(en) v(ph1) v(ph1b) v(ph2) v(ph2b) v(presetb) i(vddcg)
run
meas tran supply find v(vdd) at=1u
let lo = 0.1*supply
let mid = 0.5*supply
let hi = 0.9*supply

* non-overlap in the cycle from 4 to 5 us, measured between the 10 % points
meas tran ph1_fall when v(ph1)=lo fall=1 td=4.1u
meas tran ph2_rise when v(ph2)=lo rise=1 td=4.1u
meas tran ph2_fall when v(ph2)=lo fall=1 td=4.6u
meas tran ph1_rise when v(ph1)=lo rise=1 td=4.6u
let nonoverlap_ph1_ph2_ns = (ph2_rise - ph1_fall)*1e9
let nonoverlap_ph2_ph1_ns = (ph1_rise - ph2_fall)*1e9

* complementary line skew
meas tran ph1_mid_rise when v(ph1)=mid rise=1 td=4.6u
meas tran ph1b_mid_fall when v(ph1b)=mid fall=1 td=4.6u
meas tran ph2_mid_rise when v(ph2)=mid rise=1 td=4.1u
meas tran ph2b_mid_fall when v(ph2b)=mid fall=1 td=4.1u
let skew_ph1_ph1b_ns = (ph1b_mid_fall - ph1_mid_rise)*1e9
let skew_ph2_ph2b_ns = (ph2b_mid_fall - ph2_mid_rise)*1e9

* clock to phase delays
meas tran clk_rise when v(clk)=mid rise=1 td=4.6u
meas tran clk_fall when v(clk)=mid fall=1 td=4.1u
meas tran ph1_mid_fall when v(ph1)=mid fall=1 td=4.1u
let clk_to_ph1_rise_ns = (ph1_mid_rise - clk_rise)*1e9
let clk_to_ph1_fall_ns = (ph1_mid_fall - clk_fall)*1e9

* preset release after EN rising with CLK low, relative to the PH1 fall
meas tran first_ph1_fall when v(ph1)=mid fall=1 td=3.1u
meas tran first_release when v(presetb)=mid rise=1 td=2.7u
let presetb_release_1_ns = (first_release - first_ph1_fall)*1e9
meas tran presetb_before_1 max v(presetb) from=2.7u to=3.45u

* preset reset on EN falling
meas tran en_fall when v(en)=mid fall=1 td=6u
meas tran presetb_fall when v(presetb)=mid fall=1 td=6u
let presetb_reset_ns = (presetb_fall - en_fall)*1e9
meas tran ph1_at_en_low find v(ph1) at=7.5u
meas tran ph2_at_en_low find v(ph2) at=7.5u

* preset release after EN rising with CLK high
meas tran partial_ph1_high max v(ph1) from=8.2u to=8.6u
meas tran presetb_partial max v(presetb) from=8.2u to=9.45u
meas tran second_ph1_fall when v(ph1)=mid fall=1 td=9.1u
meas tran second_release when v(presetb)=mid rise=1 td=8.2u
let presetb_release_2_ns = (second_release - second_ph1_fall)*1e9
let presetb_low_through_partial = (presetb_partial lt lo) and (partial_ph1_high gt hi)

* supply current
let icg = -i(vddcg)
meas tran i_avg_en_high avg icg from=4u to=6u
meas tran i_avg_en_low avg icg from=0.5u to=2.5u
let p_avg_uw = i_avg_en_high*supply*1e6
let p_loads_uw = 260e-15*supply*supply*1e6*1e6
let p_internal_uw = p_avg_uw - p_loads_uw

echo "nonoverlap_ph1_ph2_ns = $&nonoverlap_ph1_ph2_ns"
echo "nonoverlap_ph2_ph1_ns = $&nonoverlap_ph2_ph1_ns"
echo "skew_ph1_ph1b_ns = $&skew_ph1_ph1b_ns"
echo "skew_ph2_ph2b_ns = $&skew_ph2_ph2b_ns"
echo "clk_to_ph1_rise_ns = $&clk_to_ph1_rise_ns"
echo "clk_to_ph1_fall_ns = $&clk_to_ph1_fall_ns"
echo "presetb_release_1_ns = $&presetb_release_1_ns"
echo "presetb_release_2_ns = $&presetb_release_2_ns"
echo "presetb_low_through_partial = $&presetb_low_through_partial"
echo "presetb_reset_ns = $&presetb_reset_ns"
echo "p_avg_uw = $&p_avg_uw"
echo "p_internal_uw = $&p_internal_uw"
rusage time
.endc
.end
