rdc_buf steps between the excitation levels, driven through rdc_sw

vdda vdda 0 {vdd}
vsupply vdda supply 0
ibias vdda ib 5u

* references through their source impedance
vcmsrc vcm_s 0 {vcm}
vhisrc vhi_s 0 {vcm + va}
vlosrc vlo_s 0 {vcm - va}
rcm vcm_s vcm 100
rhi vhi_s vhi 100
rlo vlo_s vlo 100

* q and qb reverse every 1.6 us, 1 ns edges from a driver of about 1k
vq q_s 0 pulse(0 {vdd} 1.6u 1n 1n 1.599u 3.2u)
vqb qb_s 0 pulse({vdd} 0 1.6u 1n 1n 1.599u 3.2u)
rq q_s q 1k
rqb qb_s qb 1k

xsw vdda 0 vcm vhi vlo q qb 0 vexr vth rdc_sw
cth vth 0 30f

xbuf supply 0 vexr out out q qb ib rdc_buf

* sensor into the summing node, held at vcm through 100 ohm
vsum sum_s 0 {vcm}
rsum sum_s sum 100
xsensor out sensor 0 sky130_fd_pr__res_high_po w=1 l=306.5
vsensor sensor sum 0
xshunt out sum sky130_fd_pr__cap_mim_m3_1 w=20 l=25 m=2
cwire out 0 100f

.control
set num_threads=1
save v(out) v(vexr) i(vsupply) i(vsensor) @m.xbuf.xgate_n.msky130_fd_pr__nfet_01v8[id] @m.xbuf.xgate_p.msky130_fd_pr__pfet_01v8[id]
tran 0.05n 6.4u

* settled levels at the end of each half
meas tran out_hi find v(out) at=3.19u
meas tran exr_hi find v(vexr) at=3.19u
meas tran out_lo find v(out) at=4.79u
meas tran exr_lo find v(vexr) at=4.79u
meas tran out_hi_end find v(out) at=6.39u

* charge-equivalent delay from the 50 % point of each q edge
meas tran area_rise integ v(out) from=4.8005u to=5.1005u
meas tran area_fall integ v(out) from=3.2005u to=3.5005u
let td_rise = (out_hi_end * 300n - area_rise) / (out_hi_end - out_lo)
let td_fall = (out_lo * 300n - area_fall) / (out_lo - out_hi)
let td_rise_ns = td_rise * 1e9
let td_fall_ns = td_fall * 1e9

let e_hi_mv = (out_hi - exr_hi) * 1000
let e_lo_mv = (out_lo - exr_lo) * 1000
let e_diff_mv = e_hi_mv - e_lo_mv

* supply current with the sensor current taken out
meas tran supply_hi avg i(vsupply) from=2.9u to=3.19u
meas tran sensor_hi avg i(vsensor) from=2.9u to=3.19u
meas tran supply_lo avg i(vsupply) from=4.5u to=4.79u
let iq_hi_ua = (supply_hi - sensor_hi) * 1e6
let iq_lo_ua = supply_lo * 1e6

* the pair that should be off, through its tail gate
meas tran off_hi avg @m.xbuf.xgate_p.msky130_fd_pr__pfet_01v8[id] from=2.9u to=3.19u
meas tran off_lo avg @m.xbuf.xgate_n.msky130_fd_pr__nfet_01v8[id] from=4.5u to=4.79u
let off_hi_na = abs(off_hi) * 1e9
let off_lo_na = abs(off_lo) * 1e9

echo "td_rise_ns = $&td_rise_ns"
echo "td_fall_ns = $&td_fall_ns"
echo "e_hi_mv = $&e_hi_mv"
echo "e_lo_mv = $&e_lo_mv"
echo "e_diff_mv = $&e_diff_mv"
echo "iq_ua = $&iq_hi_ua"
echo "iq_ua = $&iq_lo_ua"
echo "i_off_pair_na = $&off_hi_na"
echo "i_off_pair_na = $&off_lo_na"
.endc
.end
