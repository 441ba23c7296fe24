rdc model: the comparator's input-referred noise at both thresholds

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/model/references.inc"

xcmp vdda 0 inp inn q qb osc ib_cmp rdc_cmp
xbias vdda 0 ib_ota ib_buf ib_cmp rdc_bias
xload_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads as in the channel
cq q 0 30f
cqb qb 0 30f
cosc osc 0 20f
cw_ib_cmp ib_cmp 0 20f

* the threshold, and a servo that holds the decision node at mid-supply and opens above a few
* microhertz, so that .noise sees the comparator balanced in its linear range
vthreshold inn 0 @TAP_LO@
vreference reference 0 @TAP_LO@
vmiddle middle 0 {vdd / 2}
eservo servo_drive reference middle xcmp.decide 1
lservo servo_drive servo 1g
cservo servo 0 1
vin inp servo 0 ac 1

.control
set num_threads=1
* KLU breaks .noise
option sparse
op
let decide_lo = v(xcmp.decide) - v(middle)
print decide_lo
noise v(xcmp.decide) vin dec 20 0.1 1g
wrdata comparator_noise_lo noise1.inoise_spectrum
destroy all
alter vthreshold dc=@TAP_HI@
alter vreference dc=@TAP_HI@
op
let decide_hi = v(xcmp.decide) - v(middle)
print decide_hi
noise v(xcmp.decide) vin dec 20 0.1 1g
wrdata comparator_noise_hi noise1.inoise_spectrum
.endc
.end
