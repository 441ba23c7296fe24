* channel with its sensor, supplies and references

.include "$ROOT/spice/rdc_ota.spice"
.include "$ROOT/spice/rdc_cmp.spice"
.include "$ROOT/spice/rdc_sw.spice"
.include "$ROOT/spice/rdc_core.spice"
.include "$ROOT/spice/rdc_buf.spice"
.include "$ROOT/spice/rdc_bias.spice"
.include "$ROOT/spice/rdc_channel.spice"

vdda vdda 0 {vdd}
vcmsrc vcm_s 0 {vcm}
vhisrc vhi_s 0 {vcm + va}
vlosrc vlo_s 0 {vcm - va}
rcm vcm_s vcm 100 $ reference source impedance
rhi vhi_s vhi 100
rlo vlo_s vlo 100

xdut vdda 0 vcm vhi vlo sen_exc sen_sum osc gsel rdc_channel

* gsel through a logic driver's resistance from gsel_src, which the bench drives with
* gsel_static.inc (low, the first threshold) or gsel_drive.inc (raised after the second period)
rgsel gsel_src gsel 1k

* sensor
rsensor sen_exc sen_sum {rsen}
.include "$ROOT/benches/sensor_shunt.inc"
csensor sen_exc sen_sum {sensor_shunt}

* counter input and wire
cosc osc 0 20f

* start as just after a rising reversal: q high, vout at the upper threshold and vth on the low
* tap. Starting nearer the low threshold let the integrator's settling dip reach it, and the
* comparator chattered for the first few ns in some mismatch samples.
.ic v(xdut.xcore.vout)={vcm + 0.5 * va} v(xdut.xcore.vth)={vcm - 0.5 * va} v(sen_sum)={vcm}

* tight truncation-error control, so that the step follows the comparator's own edges once its
* decision node moves; with the default trtol of 7 a 5 ns step split a reversal at 10 MOhm and ff
.options trtol=1

* marker for the benches' fine-step windows: each PWL corner is a breakpoint of the
* transient, and the source drives only its own resistor
vmark mark 0 pwl(0 0 1 0)
rmark mark 0 1meg
