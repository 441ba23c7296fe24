* integrator op-amp

.subckt rdc_ota vdda vssa inp inn out ib

* bias from ib
* every nmos mirror copy is a separate 3.5 um unit, because ratioed widths
* mirrored 9% high at ss -40 C (narrow-width effect)
xdiode ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 5 uA at gm/id 15, l=1 for mirror accuracy
xtail1 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ four units make 20 uA, vdsat 0.11 V leaves the pair room at ss
xtail2 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ tail unit
xtail3 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ tail unit
xtail4 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ tail unit
xsink_float1 gate_n ib vssa vssa sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ two units return the 10 uA of the floating pair
xsink_float2 gate_n ib vssa vssa sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ floating pair unit
xsink_ref bias_p ib vssa vssa sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 5 uA into the pmos reference
xsink_stack stack_p ib vssa vssa sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 5 uA through the pmos stack
xref bias_p bias_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA at gm/id 10, l=2 so the stack source holds its current at 0.3 V
xsource_float gate_p bias_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 10 uA, must equal the two sink units
xsource_stack stack_n bias_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA through the nmos stack

* input stage
xpair_n mirror inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/id 19 at 10 uA, lvt keeps the tail out of triode at ss
xpair_p gate_p inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xpair_n
xload_d mirror mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.75 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/id 10, l=0.75 trades gain against the mirror pole
xload_o gate_p mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.75 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xload_d

* class-ab control
* each stack replicates one output finger and one floating device, so the
* translinear loops set 6 x 5 uA in the output pair
* xstack_p2 and xfloat_p sit in their own n-wells tied to their sources,
* because body effect left the pmos stack sink in triode at 1.62 V
xstack_p1 stack_p_mid stack_p_mid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of xout_p
xstack_p2 stack_p stack_p stack_p_mid stack_p_mid sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of xfloat_p
xstack_n1 stack_n_mid stack_n_mid vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ one finger of xout_n
xstack_n2 stack_n stack_n stack_n_mid vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ replica of xfloat_n
xfloat_p gate_n stack_p gate_p gate_p sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA at gm/id 10
xfloat_n gate_p stack_n gate_n vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 5 uA at gm/id 18

* output stage
xout_p out gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 m=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 33 uA at gm/id 10, l=0.75 for output stage gain
xout_n out gate_n vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 m=6 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ about 33 uA at gm/id 18, low vgs keeps the floating pair out of triode at 1.62 V

* miller compensation
xrc gate_p miller vssa sky130_fd_pr__res_high_po w=1.41 l=24 $ about 5.8k, the zero near 30 MHz holds 55 degrees with passives low and transistors slow and cold; w=1.41 is a width the kit draws
xcc miller out sky130_fd_pr__cap_mim_m3_1 w=25 l=22 $ 1.1 pF, gbw near 25 MHz with gm 190 uS

.ends rdc_ota
