* a capacitor whose value is not a number
.subckt rdc_core vdda vssa vcm vhi vlo sen_sum vexr q qb osc ib_ota ib_cmp gsel
X0 sen_sum cbot sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw0 cbot sen_sum 5.0e-14
Cw1 sen_sum vssa 1.0e-1x4
Cw4 vth vdda 1.5e-15
.ends rdc_core
