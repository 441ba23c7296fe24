rdc_sw settling of the threshold and excitation after a reversal, at both thresholds

vdda vdda 0 {vdd}
vcmsrc vcm_s 0 {vcm}
vhisrc vhi_s 0 {vcm + va}
vlosrc vlo_s 0 {vcm - va}
rcm vcm_s vcm 100 $ reference source impedance
rhi vhi_s vhi 100
rlo vlo_s vlo 100

* q and qb with 1 ns edges from a driver of about 1k
vq q_s 0 pulse(0 {vdd} 200n 1n 1n 499n 1u)
vqb qb_s 0 pulse({vdd} 0 200n 1n 1n 499n 1u)
rq q_s q 1k
rqb qb_s qb 1k

* threshold choice, low for G1 in the first run and high for G2 in the second
vgsel gsel_s 0 0
rgsel gsel_s gsel 1k $ logic driver

xsw vdda 0 vcm vhi vlo q qb gsel vexr vth rdc_sw

* next stages: comparator input and buffer input, estimated with wiring
cth vth 0 30f
cexr vexr 0 50f

.csparam supply={vdd}

.control
set num_threads=1
save v(vth) v(vexr) v(vcm)
foreach level 0 $&supply
  alter vgsel dc=$level
  tran 0.1n 1.2u
  meas tran vth_hi_end find v(vth) at=690n
  meas tran vth_hi_100 find v(vth) at=300n
  meas tran vth_lo_end find v(vth) at=1190n
  meas tran vth_lo_100 find v(vth) at=800n
  meas tran vexr_hi find v(vexr) at=690n
  meas tran vexr_lo find v(vexr) at=1190n
  meas tran vcm_end find v(vcm) at=690n
  let settle_hi = abs(vth_hi_100 - vth_hi_end) * 1000
  let settle_lo = abs(vth_lo_100 - vth_lo_end) * 1000
  let g_lo = (vth_hi_end - vcm_end) / (vexr_hi - vcm_end)
  echo "tap_settle_mv = $&settle_hi"
  echo "tap_settle_mv = $&settle_lo"
  echo "g_lo = $&g_lo"
  * the threshold span against the excitation's, G1 and then G2
  let ratio = (vth_lo_end - vth_hi_end) / (vexr_hi - vexr_lo)
  let gsel_level = $level
  if gsel_level = 0
    echo "g1_ratio = $&ratio"
  else
    echo "g2_ratio = $&ratio"
  end
end
.endc
.end
