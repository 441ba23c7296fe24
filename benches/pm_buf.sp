rdc_buf loop gain at both excitation levels with the sensor at 10k, 100k and 100M, shunted by 2p, 0.5p and 4p

.param rsen=100k
.include "$ROOT/benches/sensor_shunt.inc"

vdda vdda 0 {vdd}
vhigh q_high 0 {vdd}
vlow q_low 0 0

* bias from the channel's own reference; ib_cmp into a load like the comparator's
xbias vdda 0 ib_hi ib_lo ib_cmp rdc_bias
xcmp_load ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* excitation references through the switch resistance
vhisrc vhi 0 {vcm + va}
vlosrc vlo 0 {vcm - va}
rswitch_hi vhi in_hi 2k
rswitch_lo vlo in_lo 2k

* summing node held by the integrator, modelled as 100 ohm to vcm
vsum sum_s 0 {vcm}
rsum_hi sum_s sum_hi 100
rsum_lo sum_s sum_lo 100

* high level, q high
xhi vdda 0 in_hi out_hi fb_hi q_high q_low ib_hi rdc_buf
rsensor_hi out_hi sum_hi {rsen}
csensor_hi out_hi sum_hi {sensor_shunt}
cwire_hi out_hi 0 100f
vinj_hi fb_hi out_hi dc 0 ac 1
iinj_hi 0 fb_hi dc 0 ac 0

* low level, q low
xlo vdda 0 in_lo out_lo fb_lo q_low q_high ib_lo rdc_buf
rsensor_lo out_lo sum_lo {rsen}
csensor_lo out_lo sum_lo {sensor_shunt}
cwire_lo out_lo 0 100f
vinj_lo fb_lo out_lo dc 0 ac 1
iinj_lo 0 fb_lo dc 0 ac 0

.control
set num_threads=1
save v(out_hi) v(fb_hi) i(vinj_hi) v(out_lo) v(fb_lo) i(vinj_lo)

* the specification's 2 pF shunt sets pm_deg, and 0.5 pF and 4 pF, which the two-threshold mode
* invites, set pm_cp_deg
set sep = "_"
let shunt_index = 0
foreach c 2p 500f 4p
alterparam sensor_shunt = $c
foreach r 10k 100k 100meg
  alterparam rsen = $r
  reset

  * voltage injection
  alter @vinj_hi[acmag] = 1
  alter @vinj_lo[acmag] = 1
  alter @iinj_hi[acmag] = 0
  alter @iinj_lo[acmag] = 0
  ac dec 50 10k 2g
  set voltage_plot = $curplot
  let tv_hi = -v(out_hi) / v(fb_hi)
  let tv_lo = -v(out_lo) / v(fb_lo)

  * current injection
  alter @vinj_hi[acmag] = 0
  alter @vinj_lo[acmag] = 0
  alter @iinj_hi[acmag] = 1
  alter @iinj_lo[acmag] = 1
  ac dec 50 10k 2g
  let ti_hi = i(vinj_hi) / (1 - i(vinj_hi))
  let ti_lo = i(vinj_lo) / (1 - i(vinj_lo))

  * middlebrook combination
  let t_hi = ({$voltage_plot}.tv_hi * ti_hi - 1) / ({$voltage_plot}.tv_hi + ti_hi + 2)
  let t_lo = ({$voltage_plot}.tv_lo * ti_lo - 1) / ({$voltage_plot}.tv_lo + ti_lo + 2)
  let gain_hi = db(t_hi)
  let gain_lo = db(t_lo)
  let phase_hi = 180 / pi * cph(t_hi)
  let phase_lo = 180 / pi * cph(t_lo)
  meas ac ugf_hi when gain_hi = 0
  meas ac ugf_lo when gain_lo = 0
  meas ac phase_ugf_hi find phase_hi when gain_hi = 0
  meas ac phase_ugf_lo find phase_lo when gain_lo = 0
  let pm_hi = 180 + phase_ugf_hi
  let pm_lo = 180 + phase_ugf_lo
  let ugf_hi_mhz = ugf_hi / 1e6
  let ugf_lo_mhz = ugf_lo / 1e6
  if shunt_index = 0
    echo "pm_deg = $&pm_hi"
    echo "pm_deg = $&pm_lo"
    echo "pm_hi_deg_$r = $&pm_hi"
    echo "pm_lo_deg_$r = $&pm_lo"
    echo "ugf_hi_mhz_$r = $&ugf_hi_mhz"
    echo "ugf_lo_mhz_$r = $&ugf_lo_mhz"
  else
    echo "pm_cp_deg = $&pm_hi"
    echo "pm_cp_deg = $&pm_lo"
    echo "pm_hi_deg_$c$sep$r = $&pm_hi"
    echo "pm_lo_deg_$c$sep$r = $&pm_lo"
  end
end
let shunt_index = shunt_index + 1
end
.endc
.end
