.subckt rdc_buf vdda vssa in out fb q qb ib

* bias
xbias ib ib vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes 5 uA, gm/id 12, l=2 so the copies hold their ratio over drain voltage
xpref_sink pbias ib vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA into the pmos reference
xpref pbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/id 10 at 5 uA

* tail currents, gated by q
* only one pair may conduct: at ff and 85 C both would turn on at 1.3 V
xtail_n sink_n ib vssa vssa sky130_fd_pr__nfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 12 units, 60 uA, which slews the step faster at ss
xgate_n tail_n q sink_n vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for a small drop, standard vt for low leakage when off
xtail_p source_p pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=192 l=2 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 12 units, 60 uA, vdsat near 0.1 V for the headroom at 1.62 V
xgate_p tail_p q source_p vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for a small drop, standard vt for low leakage when off

* nmos input stage, serves vhi
xin_n1 mirror_n fb tail_n vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 30 uA a side from the 60 uA tail, l=1 for gain
xin_n2 gate_p in tail_n vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xin_n1
xload_n1 mirror_n mirror_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same density as xout_p, so no systematic offset
xload_n2 gate_p mirror_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xload_n1

* pmos input stage, serves vlo
xin_p1 mirror_p fb tail_p vdda sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 30 uA a side, the same gm as the nmos pair
xin_p2 gate_n in tail_p vdda sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ matched to xin_p1
xload_p1 mirror_p mirror_p vssa vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same density as xout_n, so no systematic offset
xload_p2 gate_n mirror_p vssa vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xload_p1

* class-ab control
xfeed_top gate_p pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 10 uA through the floating pair
xfeed_bottom gate_n ib vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, equal to xfeed_top
xfloat_n gate_p float_n gate_n vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xstack_n2
xfloat_p gate_n float_p gate_p vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xstack_p2

* translinear references for the floating pair
xstack_n_feed float_n pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA
xstack_n2 float_n float_n stack_n vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half density of xout_n for headroom at ss and -40 C
xstack_n1 stack_n stack_n vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1/12 of xout_n sets 60 uA quiescent
xstack_p_feed float_p ib vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
xstack_p2 float_p float_p stack_p vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low density and short length keep the stack within 1.62 V at ss and -40 C
xstack_p1 stack_p stack_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/12 of xout_p sets 60 uA quiescent

* output
xout_p out gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 60 uA at gm/id 10, low density keeps two vsg within 1.62 V at ss and -40 C
xout_n out gate_n vssa vssa sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 60 uA at gm/id 13, low density keeps two vgs within 1.62 V at ss and -40 C

* miller compensation with nulling resistors
xcomp_p gate_p comp_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF, half of the 0.58 pF that puts the unity-gain frequency near 40 MHz
xnull_p comp_p out vssa sky130_fd_pr__res_high_po w=1 l=12 $ 4.6k moves the miller zero down to where its lead holds 55 degrees with a 4 pF sensor shunt
xcomp_n gate_n comp_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ as xcomp_p
xnull_n comp_n out vssa sky130_fd_pr__res_high_po w=1 l=12 $ as xnull_p

.ends rdc_buf
