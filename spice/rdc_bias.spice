.subckt rdc_bias vdda vssa ib_ota ib_buf ib_cmp

* beta multiplier, k = 4
xdiode gate_n gate_n vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/id near 13 at 5 uA, l=2 for low dibl
xwide1 gate_p gate_n source vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units give k = 4
xwide2 gate_p gate_n source vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xwide3 gate_p gate_n source vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xwide4 gate_p gate_n source vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xresistor source vssa vssa sky130_fd_pr__res_high_po w=1 l=47 $ about 15k, sets 5 uA at tt
xmirror gate_n gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the diode and the output pmos within 1.62 V at ss
xreference gate_p gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, gm/id near 8 at 5 uA

* outputs
xota ib_ota gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xreference
xbuf ib_buf gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xreference
xcmp ib_cmp gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5 times xreference, 7.5 uA, for the comparator's delay at ss

* start-up
xpullup start vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, about 0.2 uA, always overpowered by xsense once biased
xsense start gate_n vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the pull-up once gate_n passes vth
xinject gate_p start vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the mirror on while start is high

.ends rdc_bias
