rdc integrator lead, Rz and C of the extracted core from its summing node

.include "$ROOT/spice/rdc_ota.spice"
.include "$ROOT/spice/rdc_cmp.spice"
.include "$ROOT/spice/rdc_sw.spice"
.include "$ROOT/spice/rdc_core.spice"
.include "$ROOT/spice/rdc_bias.spice"

.param rsen=10k tfall=100n trise=300n
.csparam tfall={tfall} trise={trise}

vdda vdda 0 {vdd}
vcmsrc vcm_s 0 {vcm}
vhisrc vhi_s 0 {vcm + va}
vlosrc vlo_s 0 {vcm - va}
rcm vcm_s vcm 100 $ reference source impedance
rhi vhi_s vhi 100
rlo vlo_s vlo 100

xcore vdda 0 vcm vhi vlo sen_sum vexr q qb osc ib_ota ib_cmp 0 rdc_core
xbias vdda 0 ib_ota ib_buf ib_cmp rdc_bias

* loads of the channel, and the buffer's bias diode on its mirror output
cw_vexr vexr 0 20f
cw_ib_ota ib_ota 0 20f
cw_ib_buf ib_buf 0 20f
cw_ib_cmp ib_cmp 0 20f
cq q 0 30f
cqb qb 0 30f
cosc osc 0 20f
xbuf_bias ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xbias in rdc_buf

* The excitation steps down and back up while the summing node stays above vcm, so the op-amp
* holds vout at its low rail. The summing node then moves by i*(Rz + Ron) at each step and by
* q/C after it, where Ron is the on-resistance of the op-amp's output nmos. The sensor has no
* shunt capacitance here, because its charge would add to the step.
vexc exc_s 0 pwl(0 {vcm + va} {tfall} {vcm + va} {tfall + 1n} {vcm + va / 4} {trise} {vcm + va / 4} {trise + 1n} {vcm + va})
rexc exc_s exc 100
vmeter exc sensor 0
rsensor sensor sen_sum {rsen}

.control
set num_threads=1
save v(sen_sum) i(vmeter)
tran 0.05n 400n 0 0.5n
let charge = integ(i(vmeter))

* each step against a point 2 ns before it, at 10.5 ns and at 60.5 ns; the two give Rz + Ron and 1/C.
* The first point waits until the summing node's own capacitance has settled: with 0.75 pF there,
* Rz read 10 % low at 3.5 ns.
let rz = vector(2)
let cap = vector(2)
let starts = vector(2)
let starts[0] = tfall
let starts[1] = trise
let index = 0
while index < 2
  let t0 = starts[index] - 2e-9
  let t1 = starts[index] + 10.5e-9
  let t2 = starts[index] + 60.5e-9
  meas tran v0 find v(sen_sum) at=$&t0
  meas tran v1 find v(sen_sum) at=$&t1
  meas tran v2 find v(sen_sum) at=$&t2
  meas tran i0 find i(vmeter) at=$&t0
  meas tran i1 find i(vmeter) at=$&t1
  meas tran i2 find i(vmeter) at=$&t2
  meas tran q0 find charge at=$&t0
  meas tran q1 find charge at=$&t1
  meas tran q2 find charge at=$&t2
  let det = (i1 - i0) * (q2 - q0) - (i2 - i0) * (q1 - q0)
  let rz[index] = ((v1 - v0) * (q2 - q0) - (v2 - v0) * (q1 - q0)) / det
  let cap[index] = det / ((i1 - i0) * (v2 - v0) - (i2 - i0) * (v1 - v0))
  let index = index + 1
end

let rz_fall = rz[0]
let rz_rise = rz[1]
let rz_mean = mean(rz)
let c_pf = mean(cap) * 1e12
let lead_ns = rz_mean * mean(cap) * 1e9
echo "rz_fall_ohm = $&rz_fall"
echo "rz_rise_ohm = $&rz_rise"
echo "rz_ohm = $&rz_mean"
echo "c_pf = $&c_pf"
echo "lead_ns = $&lead_ns"
.endc
.end
