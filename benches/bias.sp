TAUSH mirror tree block bench
vdd vdd 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}

* ENABLE
ven en 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd})

* NOMINAL TAIL
ibias ibias 0 0.25u
xbias ibias en tail lp ln casc vdd 0 taush_bias
vtail tail 0 0.75
vlp lp 0 0.3
vln ln 0 0.3
vcasc casc 0 0.5

* TAIL AT VDD - 0.15
ibias2 ibias2 0 0.25u
xbias2 ibias2 en tail2 lp2 ln2 casc2 vdd2 0 taush_bias
vtail2 tail2 0 {vdd-0.15}
vlp2 lp2 0 0.3
vln2 ln2 0 0.3
vcasc2 casc2 0 0.5

* TAIL AT 0.5 V
ibias3 ibias3 0 0.25u
xbias3 ibias3 en tail3 lp3 ln3 casc3 vdd3 0 taush_bias
vtail3 tail3 0 0.5
vlp3 lp3 0 0.15
vln3 ln3 0 0.15
vcasc3 casc3 0 0.3

.tran 0.5n 6u

.control
save i(vdd) i(vtail) i(vlp) i(vln) i(vcasc) i(vtail2) i(vtail3) i(vlp3)
run
let itail = i(vtail)
let ilp = i(vlp)
let iln = i(vln)
let icasc = i(vcasc)
let itail2 = i(vtail2)
let itail3 = i(vtail3)
let ilp3 = i(vlp3)
let isupply = -i(vdd)

* currents
meas tran i_tail_on avg itail from=2.5u to=2.9u
meas tran i_lp_on avg ilp from=2.5u to=2.9u
meas tran i_ln_on avg iln from=2.5u to=2.9u
meas tran i_casc_on avg icasc from=2.5u to=2.9u
meas tran i_tail_headroom avg itail2 from=2.5u to=2.9u
meas tran i_tail_low avg itail3 from=2.5u to=2.9u
meas tran i_lp_low avg ilp3 from=2.5u to=2.9u
meas tran i_supply_en_high avg isupply from=2.5u to=2.9u
meas tran i_supply_en_low avg isupply from=0.5u to=0.95u
meas tran i_tail_en_low avg itail from=0.5u to=0.95u
meas tran i_supply_en_low_again avg isupply from=3.5u to=3.95u

* enable recovery
* The tail current overshoots after EN rises, so the first 90 % crossing comes almost at once.
* The settling figures give the last exit from a 10 % band around the final current.
meas tran t_tail_90 when itail=0.9*i_tail_on rise=1 td=1u
let t_tail_90_ns = (t_tail_90 - 1.0005u)*1e9
let band = 0.1*i_tail_on
let error = abs(itail - i_tail_on)
meas tran t_last_out when error=band fall=last from=1.001u to=2.9u
let t_tail_settle_ns = (t_last_out - 1.0005u)*1e9
let band_low = 0.1*i_tail_low
let error_low = abs(itail3 - i_tail_low)
meas tran t_last_out_low when error_low=band_low fall=last from=1.001u to=2.9u
let t_tail_low_settle_ns = (t_last_out_low - 1.0005u)*1e9
meas tran i_tail_peak max itail from=1u to=2u
meas tran i_tail_at_50n find itail at=1.051u
echo "t_tail_90_ns = $&t_tail_90_ns"
echo "t_tail_settle_ns = $&t_tail_settle_ns"
echo "t_tail_low_settle_ns = $&t_tail_low_settle_ns"
rusage time
.endc
.end
