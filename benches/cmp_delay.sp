rdc_cmp delay and offset at both thresholds, 0.2 mV/ns ramp, and delay at the second threshold's levels

vsupply vdda 0 {vdd}
vblock vdda_cmp 0 {vdd}
iref vdda ib 7.5u

* threshold from the divider tap, 0.7 V then 1.1 V
vthreshold threshold 0 pwl(0 0.7 395n 0.7 400n 1.1)
vthreshold_step threshold_dc threshold 0
rtap threshold_dc inn 25k

* ramp down through 0.7 V at 300 ns, up through 1.1 V at 705 ns
vramp ramp 0 pwl(0 0.76 350n 0.69 400n 0.69 405n 1.04 755n 1.11)
vramp_step ramp_dc ramp 0
rsource ramp_dc inp 1k

xcmp vdda_cmp 0 inp inn q qb osc ib rdc_cmp

* switch gates and wiring on q and qb, a cell input and wiring on osc
cq q 0 30f
cqb qb 0 30f
cosc osc 0 20f
xcell_n cell osc 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xcell_p cell osc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(inp) v(inn) v(q) v(qb) v(vdda) i(vblock) v(xcmp.decide)
tran 20p 760n
let difference = v(inp) - v(inn)
let q_level = v(q) - 0.5 * v(vdda)
let qb_level = v(qb) - 0.5 * v(vdda)
meas tran cross_fall when difference=0 fall=1 from=100n to=390n
meas tran q_fall when q_level=0 fall=1 from=100n to=390n
meas tran qb_rise when qb_level=0 rise=1 from=100n to=390n
meas tran cross_rise when difference=0 rise=1 from=500n to=760n
meas tran q_rise when q_level=0 rise=1 from=500n to=760n
meas tran qb_fall when qb_level=0 fall=1 from=500n to=760n
meas tran iq avg i(vblock) from=150n to=290n
let delay_fall = (q_fall - cross_fall) * 1e9
let delay_rise = (q_rise - cross_rise) * 1e9
let skew = max(abs(qb_rise - q_fall), abs(qb_fall - q_rise)) * 1e12
let iq_value = -iq * 1e6
echo "delay_fall_ns = $&delay_fall"
echo "delay_rise_ns = $&delay_rise"
set delay_fall_value = "$&delay_fall"
set delay_rise_value = "$&delay_rise"
echo "skew_ps = $&skew"
echo "iq_ua = $&iq_value"

* offsets from a dc sweep, the limit of a slow ramp
dc vramp_step -0.07 -0.05 5u
let q_level = v(q) - 0.5 * v(vdda)
meas dc trip_lo when q_level=0 rise=1
let slope_lo = deriv(v(xcmp.decide))
meas dc slope_lo_max max slope_lo
let offset_lo = (trip_lo + 0.06) * 1000
let gain_lo = 20 * log10(slope_lo_max)
set offset_lo_value = "$&offset_lo"
set gain_lo_value = "$&gain_lo"
alter vthreshold_step dc=0.4
dc vramp_step 0.33 0.35 5u
let q_level = v(q) - 0.5 * v(vdda)
meas dc trip_hi when q_level=0 rise=1
let slope_hi = deriv(v(xcmp.decide))
meas dc slope_hi_max max slope_hi
let offset_hi = (trip_hi - 0.34) * 1000
let offset_diff = offset_hi - $offset_lo_value
let gain = 20 * log10(slope_hi_max)
let gain = min(gain, $gain_lo_value)
echo "offset_lo_mv = $offset_lo_value"
echo "offset_hi_mv = $&offset_hi"
echo "offset_diff_mv = $&offset_diff"
echo "gain_db = $&gain"

* the same ramps through 0.6 V and 1.2 V, the levels of the second threshold
alter vthreshold_step dc=0
alter vramp_step dc=0
alter @vthreshold[pwl] = [ 0 0.6 395n 0.6 400n 1.2 ]
alter @vramp[pwl] = [ 0 0.66 350n 0.59 400n 0.59 405n 1.14 755n 1.21 ]
tran 20p 760n
let difference = v(inp) - v(inn)
let q_level = v(q) - 0.5 * v(vdda)
meas tran cross_fall_g2 when difference=0 fall=1 from=100n to=390n
meas tran q_fall_g2 when q_level=0 fall=1 from=100n to=390n
meas tran cross_rise_g2 when difference=0 rise=1 from=500n to=760n
meas tran q_rise_g2 when q_level=0 rise=1 from=500n to=760n
let delay_fall_g2 = (q_fall_g2 - cross_fall_g2) * 1e9
let delay_rise_g2 = (q_rise_g2 - cross_rise_g2) * 1e9
let change = max(abs(delay_fall_g2 - $delay_fall_value), abs(delay_rise_g2 - $delay_rise_value))
echo "delay_fall_g2_ns = $&delay_fall_g2"
echo "delay_rise_g2_ns = $&delay_rise_g2"
echo "delay_change_ns = $&change"
.endc
.end
