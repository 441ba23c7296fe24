rdc model: divider taps and excitation levels of rdc_sw in both states, at both thresholds

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/model/references.inc"

vq q 0 {vdd}
vqb qb 0 0
vgsel gsel 0 0
xsw vdda 0 vcm vhi vlo q qb gsel vexr vth rdc_sw
.csparam supply={vdd}

.control
set num_threads=1
op
let tap_lo = v(vth)
let exr_hi = v(vexr)
let ref_hi = v(vhi)
let ref_lo = v(vlo)
let ref_cm = v(vcm)
print tap_lo exr_hi ref_hi ref_lo ref_cm
alter vq dc=0
alter vqb dc=$&supply
op
let tap_hi = v(vth)
let exr_lo = v(vexr)
print tap_hi exr_lo
alter vgsel dc=$&supply
op
let tap_hi2 = v(vth)
print tap_hi2
alter vq dc=$&supply
alter vqb dc=0
op
let tap_lo2 = v(vth)
print tap_lo2
.endc
.end
