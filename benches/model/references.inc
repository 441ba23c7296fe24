* supplies and references through their source impedance
vdda vdda 0 {vdd}
vcmsrc vcm_s 0 {vcm}
vhisrc vhi_s 0 {vcm + va}
vlosrc vlo_s 0 {vcm - va}
rcm vcm_s vcm 100
rhi vhi_s vhi 100
rlo vlo_s vlo 100
