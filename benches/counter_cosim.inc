* counter clock, reset, gate select and mode, with real edges
* The clock is XSPICE's square generator, its levels swapped so that it rises at every whole period
* as the pulse source before it did. Its corners are temporary breakpoints, whereas a pulse source's
* are permanent ones, after each of which ngspice cuts the step tenfold. The clock node has no
* capacitor, whose charge made the truncation-error control cut the step again at every corner.
* Those cuts took three quarters of the time steps of a conversion at 1 MOhm.
vclock_control clock_control 0 0
aclock clock_control clk_s clock
.model clock square(cntl_array=[-1 1] freq_array=[{fclk} {fclk}] out_low={vdd} out_high=0 duty_cycle=0.5 rise_time=1n fall_time=1n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {trel} 0 {trel + 2n} {vdd})
rrst rst_s rst_n 1k
crst rst_n 0 10f
vnsel1 nsel1 0 {gate_bit1 * vdd}
vnsel0 nsel0 0 {gate_bit0 * vdd}
vdual dual 0 {dual_mode * vdd}

aadc [clk rst_n nsel1 nsel0 dual osc] [dclk drst dnsel1 dnsel0 ddual dosc] bridge
.model bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2}
acounter [dclk drst dnsel1 dnsel0 ddual dosc] [dovf dvalid dgsel dtag_g2 dtag_p1 dtag_p0 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rdc_counter.vvp"]
adac [dovf dvalid dtag_g2 dtag_p1 dtag_p0 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [ovf valid tag_g2 tag_p1 tag_p0 c23 c22 c21 c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] dac
.model dac dac_bridge out_low=0 out_high=1

* threshold select at the supply's levels, left for the bench to connect
* Its load returns to the static dual source rather than to ground. The coarse pass runs the channel
* without the counter and refuses a load on a node that a code model drives, but it drops whatever
* hangs on the counter's input sources.
agsel [dgsel] [gsel_count] gsel_driver
.model gsel_driver dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
cgsel gsel_count dual 10f $ a select input and its wire
