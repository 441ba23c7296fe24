rdc_ota loop gain in the integrator with the sensor at 10k, 100k and 100M, shunted by 2p, 0.5p and 4p, double injection at inn

.param rsen=100k

vdda vdda 0 {vdd}

* bias from the channel's own reference; ib_buf into a load like the buffer's
xbias vdda 0 ib ib_buf ib_cmp rdc_bias
xbuf_load ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcmsrc vcm_s 0 {vcm}
rcm vcm_s inp 100

xota vdda 0 inp inn out ib rdc_ota

* excitation at vcm + va through the buffer's output resistance
vexc exc_s 0 {vcm + va}
rexc exc_s sen_exc 100

* sensor with its shunt capacitance
rsensor sen_exc sen_sum {rsen}
.include "$ROOT/benches/sensor_shunt.inc"
csensor sen_exc sen_sum {sensor_shunt}
cwire_sum sen_sum 0 100f $ the summing node's wiring budget, held by the row sen_sum_wiring on the extracted core (17 fF there)

* integrating capacitor and rz
xcint sen_sum cbot sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16
xrz out cbot 0 sky130_fd_pr__res_high_po w=1.41 l=4.51
* the inductor holds the operating point, since the capacitor is open at dc
lhold cbot sen_sum 1G

* comparator as the load on out, its threshold from the divider tap
vthsrc vth_s 0 {vcm - 0.5 * va}
rth vth_s vth 25k
xcmp vdda 0 out vth q qb osc ib_cmp rdc_cmp
cwire_out out 0 20f
cq q 0 30f
cqb qb 0 30f
cosc osc 0 20f

* loop break: series voltage and shunt current injection
vprobe inn sen_sum dc 0 ac 1
iinj 0 sen_sum dc 0 ac 0

.control
set num_threads=1
save v(inn) v(sen_sum) v(out) i(vprobe)

* the specification's 2 pF shunt sets pm_deg, and 0.5 pF and 4 pF, which the two-threshold mode
* invites, set pm_cp_deg
set sep = "_"
let shunt_index = 0
foreach c 2p 500f 4p
alterparam sensor_shunt = $c
foreach r 10k 100k 100meg
  alterparam rsen = $r
  reset
  alter @vprobe[acmag] = 1
  alter @iinj[acmag] = 0
  op
  let vout_op = v(out)
  echo "vout_op_$r = $&vout_op"

  * inp is quiet in ac, so out over inn is the open-loop gain at the real load
  ac dec 40 100 1g
  set voltage_plot = $curplot
  let tv = -v(sen_sum) / v(inn)
  let aol = db(-v(out) / v(inn))
  meas ac dc_gain_db find aol at=100
  echo "dc_gain_db_$r = $&dc_gain_db"

  * current injection, combined with the voltage run as in middlebrook's method
  alter @vprobe[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 100 1g
  let ip = i(vprobe)
  let ti = -(1 + ip) / ip
  let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac ugf when loop_db=0 fall=last
  meas ac phase_ugf find loop_deg at=ugf
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf / 1e6
  if shunt_index = 0
    echo "pm_deg = $&pm"
    echo "pm_deg_$r = $&pm"
    echo "ugf_mhz_$r = $&ugf_mhz"
  else
    echo "pm_cp_deg = $&pm"
    echo "pm_deg_$c$sep$r = $&pm"
    echo "ugf_mhz_$c$sep$r = $&ugf_mhz"
  end
end
let shunt_index = shunt_index + 1
end
.endc
.end
