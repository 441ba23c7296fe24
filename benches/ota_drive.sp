rdc_ota driving the integrator through excitation reversals at 100k and 10k

* two copies of the integrator, each with its own supply so that iq is the op-amp's alone
vdd_100k vdda_100k 0 {vdd}
vdd_10k vdda_10k 0 {vdd}
iib_100k 0 ib_100k 5u
iib_10k 0 ib_10k 5u
vcmsrc vcm_s 0 {vcm}
rcm_100k vcm_s inp_100k 100
rcm_10k vcm_s inp_10k 100

* excitation: from vcm to the low level, then one full period of reversals with 20 ns edges
vexc_100k exc_100k 0 pwl(0 {vcm} 200n {vcm} 220n {vcm - va} 1000n {vcm - va} 1020n {vcm + va}
+ 2600n {vcm + va} 2620n {vcm - va} 4200n {vcm - va} 4220n {vcm + va})
vexc_10k exc_10k 0 pwl(0 {vcm} 200n {vcm} 220n {vcm - va} 280n {vcm - va} 300n {vcm + va}
+ 460n {vcm + va} 480n {vcm - va} 640n {vcm - va} 660n {vcm + va} 820n {vcm + va} 840n {vcm - va})
rexc_100k exc_100k sen_exc_100k 100
rexc_10k exc_10k sen_exc_10k 100

* the switches across the capacitors hold the operating point and open before
* the first step, since an inductor as in pm_ota stalls the transient at t = 0
vhold hold 0 pwl(0 1 100n 1 110n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e13

* 100k
xota_100k vdda_100k 0 inp_100k sum_100k drive_100k ib_100k rdc_ota
vsense_100k drive_100k out_100k 0
xrsense_100k sen_exc_100k sum_100k 0 sky130_fd_pr__res_high_po w=1 l=307 $ 100k
xcsense_100k sum_100k sen_exc_100k sky130_fd_pr__cap_mim_m3_1 w=40 l=25 $ 2 pF shunt
cwire_sum_100k sum_100k 0 30f
xcint_100k sum_100k cbot_100k sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16
xrz_100k out_100k cbot_100k 0 sky130_fd_pr__res_high_po w=1.41 l=4.51
shold_100k cbot_100k sum_100k hold 0 hold_switch
* comparator input, to be replaced by the rdc_cmp instance
ccmp_100k out_100k 0 30f
cwire_out_100k out_100k 0 20f

* 10k
xota_10k vdda_10k 0 inp_10k sum_10k drive_10k ib_10k rdc_ota
vsense_10k drive_10k out_10k 0
xrsense_10k sen_exc_10k sum_10k 0 sky130_fd_pr__res_high_po w=1 l=29.8 $ 10k
xcsense_10k sum_10k sen_exc_10k sky130_fd_pr__cap_mim_m3_1 w=40 l=25 $ 2 pF shunt
cwire_sum_10k sum_10k 0 30f
xcint_10k sum_10k cbot_10k sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16
xrz_10k out_10k cbot_10k 0 sky130_fd_pr__res_high_po w=1.41 l=4.51
shold_10k cbot_10k sum_10k hold 0 hold_switch
* comparator input, to be replaced by the rdc_cmp instance
ccmp_10k out_10k 0 30f
cwire_out_10k out_10k 0 20f

.control
set num_threads=1
save v(vcm_s) v(sum_100k) v(sum_10k) v(out_100k) v(out_10k) i(vsense_100k) i(vsense_10k) i(vdd_100k) i(vdd_10k)
tran 0.5n 4.4u 0 1n

* quiescent current before the first step
meas tran iq_supply avg i(vdd_100k) from=50n to=100n

* summing node excursion and output current
meas tran sum_max_100k max v(sum_100k) from=200n to=4.4u
meas tran sum_min_100k min v(sum_100k) from=200n to=4.4u
meas tran sum_max_10k max v(sum_10k) from=200n to=1u
meas tran sum_min_10k min v(sum_10k) from=200n to=1u
meas tran src_100k max i(vsense_100k) from=200n to=4.4u
meas tran snk_100k min i(vsense_100k) from=200n to=4.4u
meas tran src_10k max i(vsense_10k) from=200n to=1u
meas tran snk_10k min i(vsense_10k) from=200n to=1u
meas tran out_max_100k max v(out_100k) from=200n to=4.4u
meas tran out_min_100k min v(out_100k) from=200n to=4.4u
meas tran out_max_10k max v(out_10k) from=200n to=1u
meas tran out_min_10k min v(out_10k) from=200n to=1u

let vcm_level = v(vcm_s)[0]
let exc_100k = 1000*max(sum_max_100k - vcm_level, vcm_level - sum_min_100k)
let exc_10k = 1000*max(sum_max_10k - vcm_level, vcm_level - sum_min_10k)
let sum_exc = max(exc_100k, exc_10k)
let src_peak = 1e6*max(src_100k, src_10k)
let snk_peak = -1e6*min(snk_100k, snk_10k)
let iq = -1e6*iq_supply
echo "sum_exc_100k_mv = $&exc_100k"
echo "sum_exc_10k_mv = $&exc_10k"
echo "sum_exc_mv = $&sum_exc"
echo "i_src_peak_ua = $&src_peak"
echo "i_snk_peak_ua = $&snk_peak"
echo "iq_ua = $&iq"
.endc
.end
