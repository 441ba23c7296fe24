rdc model: extracted integrator and the buffer with the loop opened at the excitation

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/model/references.inc"
.include "@ROOT@/benches/sensor_shunt.inc"
csensor sen_exc sen_sum {sensor_shunt}

.param rsen=@RSEN@ thalf=@THALF@
.csparam thalf={thalf}

* the excitation is forced; the core's comparator loads vout and stays put
xcore vdda 0 vcm hi_core lo_core sen_sum vexr_core q_core qb_core osc ib_ota ib_cmp vdda rdc_core
xbuf vdda 0 vexr sen_exc sen_exc q qb ib_buf rdc_buf
xbias vdda 0 ib_ota ib_buf ib_cmp rdc_bias

* the core's dividers from references well outside vout's swing, so that its own comparator never
* fires; the currents of the two dividers into vcm cancel
vhi_core hi_core_s 0 {vcm + 1.75 * va}
vlo_core lo_core_s 0 {vcm - 1.75 * va}
rhi_core hi_core_s hi_core 100
rlo_core lo_core_s lo_core 100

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

* excitation select with references of its own
vcm_forced cm_f_s 0 {vcm}
vhi_forced hi_f_s 0 {vcm + va}
vlo_forced lo_f_s 0 {vcm - va}
rcm_forced cm_f_s cm_f 100
rhi_forced hi_f_s hi_f 100
rlo_forced lo_f_s lo_f 100
xsw vdda 0 cm_f hi_f lo_f q qb 0 vexr vth_forced rdc_sw
cth_forced vth_forced 0 30f

* q and qb come from a comparator of their own, so that their edges and skew are the channel's.
* It rises at one half period and falls at two, driven 50 mV either side of vcm with 1 ns edges.
xdriver vdda 0 drive_in cm_f q qb osc_driver ib_driver rdc_cmp
xbias_driver vdda 0 ib_ota_driver ib_buf_driver ib_driver rdc_bias
xload_ota_driver ib_ota_driver ib_ota_driver 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xload_buf_driver ib_buf_driver ib_buf_driver 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cosc_driver osc_driver 0 20f
vdrive drive_s 0 pwl(0 {vcm - 0.05} {thalf} {vcm - 0.05} {thalf + 1n} {vcm + 0.05}
+ {2 * thalf} {vcm + 0.05} {2 * thalf + 1n} {vcm - 0.05})
rdrive drive_s drive_in 1k

* sensor, with its shunt from the include
rsensor sen_exc sen_sum {rsen}

* vth on the upper G2 tap with gsel high, so the core's comparator starts low and watches only that
* tap. At ff and 10 kOhm the falling excitation step pulls vout about 0.6 V down for a few ns, which
* fired the comparator on the lower G1 tap.
.ic v(xcore.vout)={vcm - 0.25 * va} v(xcore.vth)={vcm + 1.3125 * va} v(sen_sum)={vcm}
.options trtol=1

.control
set num_threads=1
save v(xcore.vout) v(sen_sum) v(sen_exc) v(xcore.cbot) v(q) v(q_core)
let stop = 3 * thalf + 20n
let tmax = thalf / 2000
let tstep = tmax / 10
tran $&tstep $&stop 0 $&tmax
wrdata integrator v(xcore.vout) v(sen_sum) v(sen_exc) v(xcore.cbot) v(q) v(q_core)
let points = length(time)
echo "points = $&points"
.endc
.end
