* gsel raised about 60 ns after the second rising edge of osc, as the counter raises it after the
* gate that ends there, so the period from that edge holds the change and the one after it is the
* first at the second threshold
agsel_osc [osc] [gsel_osc] gsel_bridge
.model gsel_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2}
agsel_one gsel_one gsel_pullup
.model gsel_pullup d_pullup
agsel_first gsel_one gsel_osc null null gsel_first null gsel_flop
agsel_second gsel_first gsel_osc null null gsel_second null gsel_late_flop
.model gsel_flop d_dff ic=0
.model gsel_late_flop d_dff ic=0 clk_delay=60n
agsel_out [gsel_second] [gsel_src] gsel_dac
.model gsel_dac dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
