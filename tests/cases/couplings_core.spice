* core with two subcircuits; only rdc_core counts
.subckt rdc_ota vdda vssa inp inn out ib
C0 inn vssa 100f
C1 vth vdda 100f
.ends rdc_ota

.subckt rdc_core vdda vssa vcm vhi vlo sen_sum vexr q qb osc ib_ota ib_cmp gsel
X0 sen_sum cbot sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X1 sen_sum cbot sky130_fd_pr__cap_mim_m3_1
+ l=25 w=25
X2 xota_mirror sen_sum xota_tail vssa sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=1
X3 xcmp_first_p vth xcmp_first_tail vssa sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
Cw0 cbot sen_sum 5.0e-14
Cw1 sen_sum vssa 1.0e-14
Cw2 vssa sen_sum 4f
Cw3 sen_sum xota_tail 7.5e-16
Cw4 vth vdda 1.5e-15
Cw5 vdda vth 2e-15 $ the other order
Cw6 vth vssa 3e-15
Cw7 vdda vssa 1p
.ends rdc_core
