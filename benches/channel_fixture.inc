* channel with its sensor, supplies and references

.include "$ROOT/spice/rdc_core.spice"
.include "$ROOT/spice/rdc_channel.spice"

vdda vdda 0 {vdd}
vcmsrc vcm_s 0 {vcm}
vhisrc vhi_s 0 {vcm + va}
vlosrc vlo_s 0 {vcm - va}
rcm vcm_s vcm 100 $ reference source impedance
rhi vhi_s vhi 100
rlo vlo_s vlo 100

xdut vdda 0 vcm vhi vlo sen_exc sen_sum osc rdc_channel

* sensor
rsensor sen_exc sen_sum {rsen}
csensor sen_exc sen_sum {cpar}

* counter input and wire
cosc osc 0 20f

* start with q high, vout just above its threshold and vth on the low tap, so the first
* reversal comes within half a period and the operating point is not metastable
.ic v(xdut.xcore.vout)={vcm + 0.1} v(xdut.xcore.vth)={vcm - 0.5 * va} v(sen_sum)={vcm}
