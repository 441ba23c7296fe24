* oscillator of known period with a stand-in counter
.param half=0.9
.subckt source out
vosc osc_s 0 pulse(0 1.8 0.5u 20n 20n 0.94u 3.2u)
rosc osc_s out 1k
.ends source
xsource osc source
cosc osc 0
+ 20f

vclock_control clock_control 0 0
aclock clock_control clk_s clock
.model clock square(cntl_array=[-1 1] freq_array=[32meg 32meg] out_low=1.8 out_high=0 duty_cycle=0.5 rise_time=1n fall_time=1n)
rclk clk_s clk 50
cclk clk 0 10f
vrst rst_s 0 pwl(0 0 2u 0 2.002u 1.8)
rrst rst_s rst_n 1k
crst rst_n 0 10f
vnsel nsel 0 0

aadc [clk rst_n nsel osc] [dclk drst dnsel dosc] bridge
.model bridge adc_bridge in_low=0.9 in_high=0.9
agate [dosc drst] dvalid gate
.model gate d_and
adac [dvalid dclk] [valid c0] dac
.model dac dac_bridge out_low=0 out_high=1

vmark mark 0 pwl(0 0 1 0)
rmark mark 0 1meg
rsense valid osc 1meg

.control
save v(osc) v(valid) v(c0)
tran 1n 14u 0 10n
wrdata fine v(osc)
.endc
.end
