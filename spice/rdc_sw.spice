* threshold dividers and excitation switches

.subckt rdc_sw vdda vssa vcm vhi vlo q qb gsel vexr vth

* dividers, four equal halves each, taps at vcm +- va/2 (G1) and vcm +- 3va/4 (G2)
* 4 uA a divider keeps reference load at 8 uA while the tap source stays near 25k
xrh1 vcm quarter_hi vssa sky130_fd_pr__res_high_po w=0.69 l=50 $ about 24k, four times a w=0.35 l=25 body's area for half its mismatch, drawn as two l=25 bodies
xrh2 quarter_hi tap_hi vssa sky130_fd_pr__res_high_po w=0.69 l=50 $ equal half, so G1 = 0.5 by ratio alone
xrh3 tap_hi tap_hi2 vssa sky130_fd_pr__res_high_po w=0.69 l=50 $ equal half, so G2 = 0.75
xrh4 tap_hi2 vhi vssa sky130_fd_pr__res_high_po w=0.69 l=50 $ equal half
xrl1 vcm quarter_lo vssa sky130_fd_pr__res_high_po w=0.69 l=50 $ as xrh1
xrl2 quarter_lo tap_lo vssa sky130_fd_pr__res_high_po w=0.69 l=50 $ as xrh2
xrl3 tap_lo tap_lo2 vssa sky130_fd_pr__res_high_po w=0.69 l=50 $ as xrh3
xrl4 tap_lo2 vlo vssa sky130_fd_pr__res_high_po w=0.69 l=50 $ as xrh4

* excitation select, vexr = vhi while q is high
* w=2 keeps the on-resistance near 2k at 1.3 V, where only the pmos conducts well
xnh vhi q vexr vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at 0.5 V, helps up to 1.1 V
xph vhi qb vexr vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the 1.3 V level
xnl vlo qb vexr vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the 0.5 V level
xpl vlo q vexr vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum pmos length for lvt

* threshold level, tap_hi and tap_lo while gsel is low, tap_hi2 and tap_lo2 while it is high
* gsel holds still through a gate, so these gates carry no current and only add to the tap's source resistance
xns1 tap_lo gselb level_lo vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnt1, a few fF on a 25k source
xps1 tap_lo gsel level_lo vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpt1
xns2 tap_lo2 gsel level_lo vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xns1
xps2 tap_lo2 gselb level_lo vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xps1
xns3 tap_hi gselb level_hi vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xns1
xps3 tap_hi gsel level_hi vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xps1
xns4 tap_hi2 gsel level_hi vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xns1
xps4 tap_hi2 gselb level_hi vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xps1
xni gselb gsel vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static load, so the smallest lvt width
xpi gselb gsel vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static load, minimum lvt length

* threshold select, vth = level_lo while q is high
* small gates, since the tap source is 25k and charge injection sits on vth
xnt1 level_lo q vth vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest lvt width with a model
xpt1 level_lo qb vth vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the nmos charge
xnt2 level_hi qb vth vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnt1
xpt2 level_hi q vth vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpt1

.ends rdc_sw
