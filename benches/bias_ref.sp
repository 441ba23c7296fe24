rdc_bias start-up on a supply ramp and the reference currents

vramp supply 0 pwl(0 0 10u {vdd})
rsupply supply vdda 10

xbias vdda 0 ib_ota ib_buf ib_cmp rdc_bias

* each receiving block sinks its reference through its own diode, sized as in that block
vsense_ota ib_ota ota_diode 0
vsense_buf ib_buf buf_diode 0
vsense_cmp ib_cmp cmp_diode 0
xload_ota ota_diode ota_diode 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xload_buf buf_diode buf_diode 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cmp cmp_diode cmp_diode 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
save i(vsense_ota) i(vsense_buf) i(vsense_cmp) i(vramp) @m.xbias.xinject.msky130_fd_pr__nfet_01v8[id]
tran 10n 20u
meas tran i_ota find i(vsense_ota) at=20u
meas tran i_buf find i(vsense_buf) at=20u
meas tran i_cmp find i(vsense_cmp) at=20u
meas tran i_start find @m.xbias.xinject.msky130_fd_pr__nfet_01v8[id] at=20u
meas tran i_supply find i(vramp) at=20u
let on_ota = i(vsense_ota) - 0.9 * i_ota
let on_buf = i(vsense_buf) - 0.9 * i_buf
let on_cmp = i(vsense_cmp) - 0.9 * i_cmp
meas tran t_ota when on_ota=0 rise=1
meas tran t_buf when on_buf=0 rise=1
meas tran t_cmp when on_cmp=0 rise=1
let i_ota_ua = i_ota * 1e6
let i_buf_ua = i_buf * 1e6
let i_cmp_ua = i_cmp * 1e6
let t_on_us = max(max(t_ota, t_buf), t_cmp) * 1e6
let i_start_na = abs(i_start) * 1e9
let idd_ua = -i_supply * 1e6
echo "i_ota_ua = $&i_ota_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "i_cmp_ua = $&i_cmp_ua"
echo "t_on_us = $&t_on_us"
echo "i_start_na = $&i_start_na"
echo "idd_ua = $&idd_ua"
.endc
.end
