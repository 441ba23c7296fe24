rdc model: noise between vout and the threshold with the sensor, and leakage into the summing node

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/model/references.inc"
.include "@ROOT@/benches/sensor_shunt.inc"
csensor sen_exc sen_sum {sensor_shunt}

.param rsen=1e15 quiet=1

xcore vdda 0 vcm vhi vlo sen_sum vexr_core q_core qb_core osc ib_ota ib_cmp 0 rdc_core
xbias vdda 0 ib_ota ib_buf ib_cmp rdc_bias
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvexr_core vexr_core 0 20f
cq_core q_core 0 30f
cqb_core qb_core 0 30f
cosc osc 0 20f

* sensor from a noiseless drive at vcm, so no current flows at the operating point
vdrive sen_exc 0 {vcm} ac 1
rsensor sen_exc sen_sum {rsen} noisy={1 - quiet}

* holds the integrator's operating point and opens above a few hertz, so that .noise sees the
* loop as it runs between reversals
lhold xcore.vout sen_sum 1g

* a lone 51k poly resistor, against 4kTR
vcheck check_in 0 0 ac 1
xcheck check_in check 0 sky130_fd_pr__res_high_po w=0.35 l=50
ccheck check 0 1p
vprobe probe_in 0 1
xprobe probe_in 0 0 sky130_fd_pr__res_high_po w=0.35 l=50

.control
set num_threads=1
* KLU breaks .noise
option sparse
op
let leak = i(lhold)
echo "leakage = $&leak"
let offset = v(sen_sum) - v(vcm)
echo "opamp_offset_dc = $&offset"
let check_ohm = -1 / i(vprobe)
print check_ohm
destroy all
noise v(check) vcheck dec 1 1k 10k
let check_density = noise1.onoise_spectrum[0]
print check_density
destroy all

* each resistance with the sensor noisy, then quiet
@SPECTRA@
.endc
.end
