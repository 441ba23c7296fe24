rdc model: the extracted core's comparator on its own integrator ramp

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/model/references.inc"
.include "@ROOT@/benches/sensor_shunt.inc"
csensor sen_exc sen_sum {sensor_shunt}

.param rsen=@RSEN@ drive=@DRIVE@

xcore vdda 0 vcm vhi vlo sen_sum vexr_core q qb osc ib_ota ib_cmp gsel rdc_core
xbias vdda 0 ib_ota ib_buf ib_cmp rdc_bias
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads as in the channel: buffer input, switch gates and buffer tails, a counter input
cvexr_core vexr_core 0 20f
cq q 0 30f
cqb qb 0 30f
cosc osc 0 20f
cw_ib_ota ib_ota 0 20f
cw_ib_cmp ib_cmp 0 20f

* the threshold pair that gsel selects
vgsel gsel 0 @GSEL@

* a steady excitation through the sensor, so the ramp has the slope of this resistance
vdrive sen_exc 0 {drive}
rsensor sen_exc sen_sum {rsen}

* start on the ramp, short of the threshold, with the comparator in its state before the crossing
* breakpoints that hold the step fine around the expected crossing
vmark mark 0 pwl(@MARKS@)
rmark mark 0 1meg

.ic v(xcore.vout)=@START@ v(xcore.vth)=@TAP@ v(sen_sum)={vcm}
.options trtol=1

.control
set num_threads=1
save v(q) v(xcore.vout)
tran @STEP@ @STOP@ 0 @STEP@
wrdata ramp v(q) v(xcore.vout)
.endc
.end
