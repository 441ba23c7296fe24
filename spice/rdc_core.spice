* integrator, comparator and switches: the drawn core

.subckt rdc_core vdda vssa vcm vhi vlo sen_sum vexr q qb osc ib_ota ib_cmp gsel

* integrator
xota vdda vssa vcm sen_sum vout ib_ota rdc_ota
xrz vout cbot vssa sky130_fd_pr__res_high_po w=1.41 l=4.51 $ about 1.32k, rz*ceff balances the loop delay of the slow and fast corners at 10k; w=1.41 is a width the kit draws
xcint sen_sum cbot sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16 $ 16 units of 1.25 pF make the 20 pF, top plate on sen_sum

* comparator and switches
xcmp vdda vssa vout vth q qb osc ib_cmp rdc_cmp
xsw vdda vssa vcm vhi vlo q qb gsel vexr vth rdc_sw

.ends rdc_core
