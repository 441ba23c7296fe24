rdc_sw settling of the threshold and excitation after a reversal

vdda vdda 0 {vdd}
vcmsrc vcm_s 0 {vcm}
vhisrc vhi_s 0 {vcm + va}
vlosrc vlo_s 0 {vcm - va}
rcm vcm_s vcm 100 $ reference source impedance
rhi vhi_s vhi 100
rlo vlo_s vlo 100

* q and qb with 1 ns edges from a driver of about 1k
vq q_s 0 pulse(0 {vdd} 200n 1n 1n 499n 1u)
vqb qb_s 0 pulse({vdd} 0 200n 1n 1n 499n 1u)
rq q_s q 1k
rqb qb_s qb 1k

xsw vdda 0 vcm vhi vlo q qb vexr vth rdc_sw

* next stages: comparator input and buffer input, estimated with wiring
cth vth 0 30f
cexr vexr 0 50f

.control
tran 0.1n 1.2u
meas tran vth_hi_end find v(vth) at=690n
meas tran vth_hi_100 find v(vth) at=300n
meas tran vth_lo_end find v(vth) at=1190n
meas tran vth_lo_100 find v(vth) at=800n
meas tran vexr_hi find v(vexr) at=690n
meas tran vexr_lo find v(vexr) at=1190n
let settle_hi = abs(vth_hi_100 - vth_hi_end) * 1000
let settle_lo = abs(vth_lo_100 - vth_lo_end) * 1000
echo "tap_settle_mv = $&settle_hi"
echo "tap_settle_mv = $&settle_lo"
let g_lo = (vth_hi_end - vcm) / (vexr_hi - vcm)
print g_lo
.endc
.end
