rdc model: extracted integrator and the buffer with the loop opened at the excitation

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/model/references.inc"

.param rsen=@RSEN@ cpar=2p thalf=@THALF@
.csparam thalf={thalf}

* the core runs free, its comparator follows vout; the excitation is forced
xcore vdda 0 vcm vhi vlo sen_sum vexr_core q_core qb_core osc ib_ota ib_cmp rdc_core
xbuf vdda 0 vexr sen_exc sen_exc q qb ib_buf rdc_buf
xbias vdda 0 ib_ota ib_buf ib_cmp rdc_bias

* wiring as in the channel, and the loads the core's outputs see there
cw_vexr vexr 0 20f
cw_exc sen_exc 0 50f
cw_ib_ota ib_ota 0 20f
cw_ib_buf ib_buf 0 20f
cw_ib_cmp ib_cmp 0 20f
cvexr_core vexr_core 0 20f
cq_core q_core 0 30f
cqb_core qb_core 0 30f
cosc osc 0 20f

* excitation select with references of its own, so the core's dividers see their usual load
vcm_forced cm_f_s 0 {vcm}
vhi_forced hi_f_s 0 {vcm + va}
vlo_forced lo_f_s 0 {vcm - va}
rcm_forced cm_f_s cm_f 100
rhi_forced hi_f_s hi_f 100
rlo_forced lo_f_s lo_f 100
xsw vdda 0 cm_f hi_f lo_f q qb vexr vth_forced rdc_sw
cth_forced vth_forced 0 30f

* rising ramp first, reversals at one and two half periods, 1 ns edges from about 1k
vq q_s 0 pwl(0 0 {thalf} 0 {thalf + 1n} {vdd} {2 * thalf} {vdd} {2 * thalf + 1n} 0)
vqb qb_s 0 pwl(0 {vdd} {thalf} {vdd} {thalf + 1n} 0 {2 * thalf} 0 {2 * thalf + 1n} {vdd})
rq q_s q 1k
rqb qb_s qb 1k

* sensor, with a meter for its current
vmeter sen_exc sensor 0
rsensor sensor sen_sum {rsen}
csensor sensor sen_sum {cpar}

.ic v(xcore.vout)={vcm - 0.3 * va} v(sen_sum)={vcm}
.options trtol=1

.control
set num_threads=1
save v(xcore.vout) v(sen_sum) v(sen_exc) i(vmeter) v(xcore.cbot) v(q)
let stop = 3 * thalf
let tmax = thalf / 2000
let tstep = tmax / 10
tran $&tstep $&stop 0 $&tmax
wrdata integrator v(xcore.vout) v(sen_sum) v(sen_exc) i(vmeter) v(xcore.cbot)
let points = length(time)
echo "points = $&points"
.endc
.end
