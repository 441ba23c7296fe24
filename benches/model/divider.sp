rdc model: divider taps of rdc_sw copies with the kit's mismatch

.include "@MISMATCH_HEADER@"
.include "@NETLIST@"

* ideal references, since only the ratios are read
vsupply vdda 0 {vdd}
vcommon vcm 0 {vcm}
vhigh vhi 0 {vcm + va}
vlow vlo 0 {vcm - va}
vq q 0 {vdd}
vqb qb 0 0
vgsel gsel 0 0

* copies of the switch block, each with draws of its own
@COPIES@

.control
set num_threads=1
op
let ref_cm = v(vcm)
let ref_hi = v(vhi)
let ref_lo = v(vlo)
print ref_cm ref_hi ref_lo
@PRINTS@
.endc
.end
