* the same core flattened at the top level, its nets under the instance path xcore
X0 xcore/sen_sum xcore/cbot sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X1 xcore.sen_sum xcore.cbot sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X2 xcore/xota_mirror xcore/sen_sum xcore/xota_tail vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=1
X3 xcore/xcmp_first_p xcore/vth xcore/xcmp_first_tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Cw0 xcore/cbot xcore/sen_sum 5.0e-14
Cw1 xcore/sen_sum vssa 1.0e-14
Cw2 vssa xcore.sen_sum 4f
Cw3 xcore/sen_sum xcore/xota_tail 7.5e-16
Cw4 xcore/vth vdda 1.5e-15
Cw5 vdda xcore.vth 2e-15
Cw6 xcore/vth vssa 3e-15
