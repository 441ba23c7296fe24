* threshold dividers and excitation switches

.subckt rdc_sw vdda vssa vcm vhi vlo q qb vexr vth

* dividers, two equal 51k units each, tap at vcm +- va/2
* 4 uA a divider keeps reference load at 8 uA while the tap source stays near 25k
xrh1 vcm tap_hi vssa sky130_fd_pr__res_high_po w=0.35 l=50 $ about 51k, w=0.35 is the narrowest pitch for matching units; drawn as two l=25 halves
xrh2 tap_hi vhi vssa sky130_fd_pr__res_high_po w=0.35 l=50 $ equal unit, so G = 0.5 by ratio alone
xrl1 vcm tap_lo vssa sky130_fd_pr__res_high_po w=0.35 l=50 $ as xrh1
xrl2 tap_lo vlo vssa sky130_fd_pr__res_high_po w=0.35 l=50 $ as xrh2

* excitation select, vexr = vhi while q is high
* w=2 keeps the on-resistance near 2k at 1.3 V, where only the pmos conducts well
xnh vhi q vexr vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at 0.5 V, helps up to 1.1 V
xph vhi qb vexr vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the 1.3 V level
xnl vlo qb vexr vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the 0.5 V level
xpl vlo q vexr vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum pmos length for lvt

* threshold select, vth = vcm - va/2 while q is high
* small gates, since the tap source is 25k and charge injection sits on vth
xnt1 tap_lo q vth vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest lvt width with a model
xpt1 tap_lo qb vth vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the nmos charge
xnt2 tap_hi qb vth vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnt1
xpt2 tap_hi q vth vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpt1

.ends rdc_sw
