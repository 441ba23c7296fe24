* gsel raised about 60 ns after the second rising edge of osc that follows a twentieth of the
* nominal period, as the counter raises it after the gate that ends there. The benches take the
* first threshold's period between those two rises, and the second's from the fall that ends the
* half period holding the change. Edges before then are the start's settling, which the period
* benches leave out as well.
.param gsel_hold={rsen * 1.6e-12}
vgsel_enable gsel_enable_s 0 pwl(0 0 {gsel_hold} 0 {gsel_hold + 1n} {vdd})
agsel_in [osc gsel_enable_s] [gsel_osc gsel_enable] gsel_bridge
.model gsel_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2}
agsel_first gsel_enable gsel_osc null null gsel_first null gsel_flop
agsel_second gsel_first gsel_osc null null gsel_second null gsel_late_flop
.model gsel_flop d_dff ic=0
.model gsel_late_flop d_dff ic=0 clk_delay=60n
agsel_out [gsel_second] [gsel_src] gsel_dac
.model gsel_dac dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
