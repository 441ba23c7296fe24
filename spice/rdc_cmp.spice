.subckt rdc_cmp vdda vssa inp inn q qb osc ib

* bias
xbias ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA/um at 5 uA, gm/id near 15, keeps ib near 0.65 V
xtail1a first_tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xbias, vdsat near 0.1 V for 0.7 V common mode at ss
xtail1b first_tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second copy, 10 uA tail
xtail2a second_tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xbias
xtail2b second_tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second copy, 10 uA tail
xtail3a third_tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xbias
xtail3b third_tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second copy, 10 uA tail
xtail4a fourth_tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xbias
xtail4b fourth_tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second copy, 10 uA tail

* input stage
xinp first_n inp first_tail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/id near 21 at 5 uA, vgs low enough for 0.7 V common mode at ss
xinn first_p inn first_tail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xinp
xload1n first_n first_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, small so the node settles in about 1 ns
xload1p first_p first_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xload1n
xcross1n first_n first_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the diode, triples the gain and stays clear of hysteresis
xcross1p first_p first_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xcross1n

* preamp stages
xsecond_p second_n first_p second_tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id near 17, minimum length for speed
xsecond_n second_p first_n second_tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xsecond_p
xload2n second_n second_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xload1n
xload2p second_p second_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xload1n
xcross2n second_n second_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xcross1n
xcross2p second_p second_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xcross1n

xthird_p third_n second_p third_tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsecond_p
xthird_n third_p second_n third_tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsecond_p
xload3n third_n third_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xload1n
xload3p third_p third_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xload1n
xcross3n third_n third_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xcross1n
xcross3p third_p third_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xcross1n

xfourth_p fourth_n third_p fourth_tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsecond_p
xfourth_n fourth_p third_n fourth_tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsecond_p
xload4n fourth_n fourth_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xload1n
xload4p fourth_p fourth_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xload1n
xcross4n fourth_n fourth_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xcross1n
xcross4p fourth_p fourth_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xcross1n

* gain stage
* cascodes on both sides, because lvt pmos at l=0.35 has an early voltage near 1 V
xsource source_drain fourth_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the load diode, 6.6 uA at balance
xsource_cascode decide pcascode source_drain vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same size as xsource
xreference reference_drain fourth_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xsource
xreference_cascode mirror pcascode reference_drain vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xsource_cascode
xmirror mirror_drain mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id near 11 at 6.6 uA
xmirror_cascode mirror ncascode mirror_drain vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same size as xmirror
xsink sink_drain mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmirror
xsink_cascode decide ncascode sink_drain vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmirror_cascode

* cascode bias
xpbias_sink pcascode ib vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xbias, 5 uA
xpbias pcascode pcascode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion, puts pcascode about 1 V below the supply
xnbias_source ncascode pcascode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies the 5 uA
xnbias ncascode ncascode vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion, ncascode near 0.9 V

* output inverters
xfirst_n1 first_nmid decide vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the decision node least
xfirst_n2 early_b decide first_nmid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xfirst_n1
xfirst_nf vdda early_b first_nmid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to xfirst_n1, sets about 0.3 V of hysteresis
xfirst_p1 first_pmid decide vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xfirst_p2 early_b decide first_pmid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xfirst_p1
xfirst_pf vssa early_b first_pmid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to xfirst_p1
xsecond_inverter_n early early_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay equals the pass gate on the q side
xsecond_inverter_p early early_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nmos
xpass_n late_b vdda early_b vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, brings q in step with qb
xpass_p late_b vssa early_b vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on
xdrive_qn q late_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 fF in about 100 ps
xdrive_qp q late_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos
xdrive_qbn qb early vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xdrive_qn
xdrive_qbp qb early vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xdrive_qp
xosc_n osc qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 20 fF and a cell input
xosc_p osc qb vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nmos

.ends rdc_cmp
