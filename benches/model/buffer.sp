rdc model: buffer levels and step delay with the sensor load

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/model/references.inc"

.param rsen=@RSEN@ cpar=2p
.csparam thalf=2u

* q and qb reverse every 2 us, 1 ns edges from a driver of about 1k
vq q_s 0 pulse(0 {vdd} 2u 1n 1n 1.999u 4u)
vqb qb_s 0 pulse({vdd} 0 2u 1n 1n 1.999u 4u)
rq q_s q 1k
rqb qb_s qb 1k

xsw vdda 0 vcm vhi vlo q qb vexr vth rdc_sw
xbuf vdda 0 vexr sen_exc sen_exc q qb ib_buf rdc_buf
xbias vdda 0 ib_ota ib_buf ib_cmp rdc_bias

* the other blocks' bias inputs
xload_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xload_cmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wiring as in the channel, comparator threshold input
cw_vexr vexr 0 20f
cw_exc sen_exc 0 50f
cth vth 0 30f

* sensor into a summing node held at vcm
rsensor sen_exc sen_sum {rsen}
csensor sen_exc sen_sum {cpar}
vsum sen_sum 0 {vcm}

.control
set num_threads=1
save v(sen_exc) v(q)
tran 0.05n 6u 0 2n

* settled levels at the end of each half
meas tran out_lo find v(sen_exc) at=1.99u
meas tran out_hi find v(sen_exc) at=3.99u
meas tran out_lo_end find v(sen_exc) at=5.99u

* charge-equivalent delay from the 50 % point of each q edge
meas tran area_rise integ v(sen_exc) from=2.0005u to=2.5005u
meas tran area_fall integ v(sen_exc) from=4.0005u to=4.5005u
let delay_rise = (out_hi * 500n - area_rise) / (out_hi - out_lo)
let delay_fall = (out_lo_end * 500n - area_fall) / (out_lo_end - out_hi)
echo "level_hi = $&out_hi"
echo "level_lo = $&out_lo_end"
echo "level_lo_start = $&out_lo"
echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"
.endc
.end
