rdc start-up at 100 kOhm after a 10 us supply ramp

.include "$ROOT/spice/rdc_core.spice"
.include "$ROOT/spice/rdc_channel.spice"

.param rsen=100k tramp=10u
.csparam half={vdd / 2} tramp={tramp}

* supply and references ramp together
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vcmsrc vcm_s 0 pwl(0 0 {tramp} {vcm})
vhisrc vhi_s 0 pwl(0 0 {tramp} {vcm + va})
vlosrc vlo_s 0 pwl(0 0 {tramp} {vcm - va})
rcm vcm_s vcm 100 $ reference source impedance
rhi vhi_s vhi 100
rlo vlo_s vlo 100

xdut vdda 0 vcm vhi vlo sen_exc sen_sum osc 0 rdc_channel

rsensor sen_exc sen_sum {rsen}
.include "$ROOT/benches/sensor_shunt.inc"
csensor sen_exc sen_sum {sensor_shunt}
cosc osc 0 20f

.control
set num_threads=1
save v(osc)
tran 1n 60u 0 5n
* the first reversal once the supply is up, and the two after it
meas tran t_first when v(osc)=$&half cross=1 td=$&tramp
meas tran t_second when v(osc)=$&half cross=2 td=$&tramp
meas tran t_third when v(osc)=$&half cross=3 td=$&tramp
let t_first_us = t_first * 1e6
let half_period_us = (t_third - t_second) * 1e6
echo "t_first_us = $&t_first_us"
echo "half_period_us = $&half_period_us"
.endc
.end
