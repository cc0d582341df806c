v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 20 0 0 {name=p2 lab=inn}
C {opin.sym} -200 40 0 0 {name=p3 lab=outp}
C {opin.sym} -200 60 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 80 0 0 {name=p5 lab=vcm}
C {ipin.sym} -200 100 0 0 {name=p6 lab=phi1}
C {ipin.sym} -200 120 0 0 {name=p7 lab=phi1_b}
C {ipin.sym} -200 140 0 0 {name=p8 lab=phi2}
C {ipin.sym} -200 160 0 0 {name=p9 lab=phi2_b}
C {ipin.sym} -200 180 0 0 {name=p10 lab=clear}
C {iopin.sym} -200 200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -200 220 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=bias_n}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=bias_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {bias diode, L=2 like every nmos mirror it feeds} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MB2 L=2 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=bias_p}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=bias_s}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=bias_n}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {four times MB1 so the resistor sets gm} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MB3 L=1.5 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l9 lab=bias_n}
C {lab_pin.sym} 1220 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=bias_p}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vdd}
T {mirror of MB4 into MB1} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MB4 L=1.5 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l13 lab=bias_p}
C {lab_pin.sym} 1820 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l15 lab=bias_p}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vdd}
T {pmos bias diode, density of MTOPP} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RB W=1 L=23.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l17 lab=bias_s}
C {lab_pin.sym} 2400 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l19 lab=vss}
T {8.4 uA at tt, so the core stays under 300 uA at ff} 2440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l20 lab=start}
C {lab_pin.sym} 3020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l23 lab=vdd}
T {weak pull-up, well under 1 uA} 3060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l24 lab=start}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=bias_n}
C {lab_pin.sym} 20 200 0 0 {name=l27 lab=vss}
T {pulls start low once the core conducts} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l28 lab=bias_p}
C {lab_pin.sym} 620 230 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=start}
C {lab_pin.sym} 620 200 0 0 {name=l31 lab=vss}
T {kicks the pmos diode when the core is off} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MB5 L=1.5 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l32 lab=bias_nc}
C {lab_pin.sym} 1220 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l34 lab=bias_p}
C {lab_pin.sym} 1220 200 0 0 {name=l35 lab=vdd}
T {half of MB4 into the cascode diode} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MB6 L=4 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l36 lab=bias_nc}
C {lab_pin.sym} 1820 230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l38 lab=bias_nc}
C {lab_pin.sym} 1820 200 0 0 {name=l39 lab=vss}
T {long diode, sink nodes about 2.5 vdsat above vss} 1860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MB7 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l40 lab=bias_pc}
C {lab_pin.sym} 2420 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l42 lab=bias_n}
C {lab_pin.sym} 2420 200 0 0 {name=l43 lab=vss}
T {half of MB1 out of the pmos cascode diode} 2460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=MB8 L=1.6 W=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 230 0 0 {name=l44 lab=bias_pc}
C {lab_pin.sym} 3020 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2980 200 0 0 {name=l46 lab=bias_pc}
C {lab_pin.sym} 3020 200 0 0 {name=l47 lab=vdd}
T {leaves MTOPP about 2 vdsat at every corner} 3060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MRT L=1.5 W=45 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l48 lab=replica_fold}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=bias_p}
C {lab_pin.sym} 20 400 0 0 {name=l51 lab=vdd}
T {a quarter of MTOPP} 60 380 0 0 0.2 0.2 {}
T {the kit shifts vth at ss and ff by an amount that depends on total width.} 60 440 0 0 0.2 0.2 {}
T {a tenth-scale replica put bias_cm 25 mV off, so this one is a quarter.} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MRI L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l52 lab=replica_fold}
C {lab_pin.sym} 620 430 0 0 {name=l53 lab=replica_tail}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=vcm}
C {lab_pin.sym} 620 400 0 0 {name=l55 lab=vss}
T {a quarter of MINP, gate at vcm} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MRTAIL L=2 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l56 lab=replica_tail}
C {lab_pin.sym} 1220 430 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=bias_n}
C {lab_pin.sym} 1220 400 0 0 {name=l59 lab=vss}
T {a quarter of one input's tail share} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 400 0 0 {name=MRPC L=1.5 W=34 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l60 lab=bias_cm}
C {lab_pin.sym} 1820 370 0 0 {name=l61 lab=replica_fold}
C {lab_pin.sym} 1780 400 0 0 {name=l62 lab=bias_pc}
C {lab_pin.sym} 1820 400 0 0 {name=l63 lab=vdd}
T {a quarter of MPCP} 1860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MRNC L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l64 lab=bias_cm}
C {lab_pin.sym} 2420 430 0 0 {name=l65 lab=replica_sink}
C {lab_pin.sym} 2380 400 0 0 {name=l66 lab=bias_nc}
C {lab_pin.sym} 2420 400 0 0 {name=l67 lab=vss}
T {a quarter of MNCP} 2460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MRSF L=2 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l68 lab=replica_sink}
C {lab_pin.sym} 3020 430 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2980 400 0 0 {name=l70 lab=bias_n}
C {lab_pin.sym} 3020 400 0 0 {name=l71 lab=vss}
T {a quarter of MSFP} 3060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MRSC L=1 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l72 lab=replica_sink}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=bias_cm}
C {lab_pin.sym} 20 600 0 0 {name=l75 lab=vss}
T {a quarter of MSCP, diode through the cascode} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MINP L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l76 lab=fold_n}
C {lab_pin.sym} 620 630 0 0 {name=l77 lab=tail}
C {lab_pin.sym} 580 600 0 0 {name=l78 lab=inp}
C {lab_pin.sym} 620 600 0 0 {name=l79 lab=vss}
T {lvt pair near weak inversion, 40 uA each at tt} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MINN L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l80 lab=fold_p}
C {lab_pin.sym} 1220 630 0 0 {name=l81 lab=tail}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=inn}
C {lab_pin.sym} 1220 600 0 0 {name=l83 lab=vss}
T {lvt pair near weak inversion, 40 uA each at tt} 1260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MTAIL L=2 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l84 lab=tail}
C {lab_pin.sym} 1820 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=l86 lab=bias_n}
C {lab_pin.sym} 1820 600 0 0 {name=l87 lab=vss}
T {ten times MB1, 80 uA at tt for 42 V/us into 1.9 pF} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MTOPP L=1.5 W=180 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 630 0 0 {name=l88 lab=fold_p}
C {lab_pin.sym} 2420 570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l90 lab=bias_p}
C {lab_pin.sym} 2420 600 0 0 {name=l91 lab=vdd}
T {input share plus an equal cascode branch, wide for a low vdsat} 2460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=MTOPN L=1.5 W=180 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 630 0 0 {name=l92 lab=fold_n}
C {lab_pin.sym} 3020 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2980 600 0 0 {name=l94 lab=bias_p}
C {lab_pin.sym} 3020 600 0 0 {name=l95 lab=vdd}
T {input share plus an equal cascode branch, wide for a low vdsat} 3060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MPCP L=1.5 W=136 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l96 lab=outp}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=fold_p}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=bias_pc}
C {lab_pin.sym} 20 800 0 0 {name=l99 lab=vdd}
T {wide for the top of the swing, L=1.5 for gain} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MPCN L=1.5 W=136 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l100 lab=outn}
C {lab_pin.sym} 620 770 0 0 {name=l101 lab=fold_n}
C {lab_pin.sym} 580 800 0 0 {name=l102 lab=bias_pc}
C {lab_pin.sym} 620 800 0 0 {name=l103 lab=vdd}
T {wide for the top of the swing, L=1.5 for gain} 660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNCP L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l104 lab=outp}
C {lab_pin.sym} 1220 830 0 0 {name=l105 lab=sink_p}
C {lab_pin.sym} 1180 800 0 0 {name=l106 lab=bias_nc}
C {lab_pin.sym} 1220 800 0 0 {name=l107 lab=vss}
T {wide for the bottom of the swing} 1260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MNCN L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l108 lab=outn}
C {lab_pin.sym} 1820 830 0 0 {name=l109 lab=sink_n}
C {lab_pin.sym} 1780 800 0 0 {name=l110 lab=bias_nc}
C {lab_pin.sym} 1820 800 0 0 {name=l111 lab=vss}
T {wide for the bottom of the swing} 1860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MSFP L=2 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l112 lab=sink_p}
C {lab_pin.sym} 2420 830 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 2380 800 0 0 {name=l114 lab=bias_n}
C {lab_pin.sym} 2420 800 0 0 {name=l115 lab=vss}
T {fixed half of the sink, L=2 for output resistance} 2460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=MSFN L=2 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l116 lab=sink_n}
C {lab_pin.sym} 3020 830 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2980 800 0 0 {name=l118 lab=bias_n}
C {lab_pin.sym} 3020 800 0 0 {name=l119 lab=vss}
T {fixed half of the sink, L=2 for output resistance} 3060 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MSCP L=1 W=12 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l120 lab=sink_p}
C {lab_pin.sym} 20 1030 0 0 {name=l121 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=cmfb}
C {lab_pin.sym} 20 1000 0 0 {name=l123 lab=vss}
T {half of the sink under cmfb control, short to keep cmfb light} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MSCN L=1 W=12 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l124 lab=sink_n}
C {lab_pin.sym} 620 1030 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 580 1000 0 0 {name=l126 lab=cmfb}
C {lab_pin.sym} 620 1000 0 0 {name=l127 lab=vss}
T {half of the sink under cmfb control, short to keep cmfb light} 660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CSP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l128 lab=cmfb}
C {lab_pin.sym} 1200 1030 0 0 {name=l129 lab=outp}
T {sense, 100 fF, bottom plate on the output} 1240 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=CSN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l130 lab=cmfb}
C {lab_pin.sym} 1800 1030 0 0 {name=l131 lab=outn}
T {sense, 100 fF, bottom plate on the output} 1840 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1000 0 0 {name=CRP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 970 0 0 {name=l132 lab=refresh_b}
C {lab_pin.sym} 2400 1030 0 0 {name=l133 lab=refresh_tp}
T {refresh, 50 fF} 2440 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1000 0 0 {name=CRN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 970 0 0 {name=l134 lab=refresh_b}
C {lab_pin.sym} 3000 1030 0 0 {name=l135 lab=refresh_tn}
T {refresh, 50 fF} 3040 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MSRVPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l136 lab=refresh_tp}
C {lab_pin.sym} 20 1230 0 0 {name=l137 lab=vcm}
C {lab_pin.sym} -20 1200 0 0 {name=l138 lab=phi1}
C {lab_pin.sym} 20 1200 0 0 {name=l139 lab=vss}
T {refresh switch, minimum size} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1200 0 0 {name=MSRVPP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l140 lab=refresh_tp}
C {lab_pin.sym} 620 1170 0 0 {name=l141 lab=vcm}
C {lab_pin.sym} 580 1200 0 0 {name=l142 lab=phi1_b}
C {lab_pin.sym} 620 1200 0 0 {name=l143 lab=vdd}
T {refresh switch, minimum size} 660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MSRVNN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l144 lab=refresh_tn}
C {lab_pin.sym} 1220 1230 0 0 {name=l145 lab=vcm}
C {lab_pin.sym} 1180 1200 0 0 {name=l146 lab=phi1}
C {lab_pin.sym} 1220 1200 0 0 {name=l147 lab=vss}
T {refresh switch, minimum size} 1260 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1200 0 0 {name=MSRVNP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l148 lab=refresh_tn}
C {lab_pin.sym} 1820 1170 0 0 {name=l149 lab=vcm}
C {lab_pin.sym} 1780 1200 0 0 {name=l150 lab=phi1_b}
C {lab_pin.sym} 1820 1200 0 0 {name=l151 lab=vdd}
T {refresh switch, minimum size} 1860 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1200 0 0 {name=MSRB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l152 lab=refresh_b}
C {lab_pin.sym} 2420 1230 0 0 {name=l153 lab=bias_cm}
C {lab_pin.sym} 2380 1200 0 0 {name=l154 lab=phi1}
C {lab_pin.sym} 2420 1200 0 0 {name=l155 lab=vss}
T {minimum size, an nmos alone passes bias_cm} 2460 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1200 0 0 {name=MSAOPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l156 lab=refresh_tp}
C {lab_pin.sym} 3020 1230 0 0 {name=l157 lab=outp}
C {lab_pin.sym} 2980 1200 0 0 {name=l158 lab=phi2}
C {lab_pin.sym} 3020 1200 0 0 {name=l159 lab=vss}
T {refresh cap onto the output in phi2} 3060 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MSAOPP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l160 lab=refresh_tp}
C {lab_pin.sym} 20 1370 0 0 {name=l161 lab=outp}
C {lab_pin.sym} -20 1400 0 0 {name=l162 lab=phi2_b}
C {lab_pin.sym} 20 1400 0 0 {name=l163 lab=vdd}
T {refresh cap onto the output in phi2} 60 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1400 0 0 {name=MSAONN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l164 lab=refresh_tn}
C {lab_pin.sym} 620 1430 0 0 {name=l165 lab=outn}
C {lab_pin.sym} 580 1400 0 0 {name=l166 lab=phi2}
C {lab_pin.sym} 620 1400 0 0 {name=l167 lab=vss}
T {refresh cap onto the output in phi2} 660 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1400 0 0 {name=MSAONP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 0 {name=l168 lab=refresh_tn}
C {lab_pin.sym} 1220 1370 0 0 {name=l169 lab=outn}
C {lab_pin.sym} 1180 1400 0 0 {name=l170 lab=phi2_b}
C {lab_pin.sym} 1220 1400 0 0 {name=l171 lab=vdd}
T {refresh cap onto the output in phi2} 1260 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1400 0 0 {name=MSACN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l172 lab=refresh_b}
C {lab_pin.sym} 1820 1430 0 0 {name=l173 lab=cmfb}
C {lab_pin.sym} 1780 1400 0 0 {name=l174 lab=phi2}
C {lab_pin.sym} 1820 1400 0 0 {name=l175 lab=vss}
T {refresh caps onto cmfb in phi2, complementary on the floating node} 1860 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1400 0 0 {name=MSACP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1430 0 0 {name=l176 lab=refresh_b}
C {lab_pin.sym} 2420 1370 0 0 {name=l177 lab=cmfb}
C {lab_pin.sym} 2380 1400 0 0 {name=l178 lab=phi2_b}
C {lab_pin.sym} 2420 1400 0 0 {name=l179 lab=vdd}
T {refresh caps onto cmfb in phi2, complementary on the floating node} 2460 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1400 0 0 {name=MRP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1430 0 0 {name=l180 lab=reset_mid}
C {lab_pin.sym} 3020 1370 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 2980 1400 0 0 {name=l182 lab=phi1}
C {lab_pin.sym} 3020 1400 0 0 {name=l183 lab=vdd}
T {nor pull-up, small load} 3060 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MRP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l184 lab=reset_b}
C {lab_pin.sym} 20 1570 0 0 {name=l185 lab=reset_mid}
C {lab_pin.sym} -20 1600 0 0 {name=l186 lab=clear}
C {lab_pin.sym} 20 1600 0 0 {name=l187 lab=vdd}
T {nor pull-up, small load} 60 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MRN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l188 lab=reset_b}
C {lab_pin.sym} 620 1630 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 580 1600 0 0 {name=l190 lab=phi1}
C {lab_pin.sym} 620 1600 0 0 {name=l191 lab=vss}
T {nor pull-down} 660 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MRN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l192 lab=reset_b}
C {lab_pin.sym} 1220 1630 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l194 lab=clear}
C {lab_pin.sym} 1220 1600 0 0 {name=l195 lab=vss}
T {nor pull-down} 1260 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=MRP3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1630 0 0 {name=l196 lab=reset}
C {lab_pin.sym} 1820 1570 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1780 1600 0 0 {name=l198 lab=reset_b}
C {lab_pin.sym} 1820 1600 0 0 {name=l199 lab=vdd}
T {drives eight switch gates} 1860 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=MRN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l200 lab=reset}
C {lab_pin.sym} 2420 1630 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 2380 1600 0 0 {name=l202 lab=reset_b}
C {lab_pin.sym} 2420 1600 0 0 {name=l203 lab=vss}
T {drives eight switch gates} 2460 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1600 0 0 {name=MSOPN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 0 {name=l204 lab=outp}
C {lab_pin.sym} 3020 1630 0 0 {name=l205 lab=vcm}
C {lab_pin.sym} 2980 1600 0 0 {name=l206 lab=reset}
C {lab_pin.sym} 3020 1600 0 0 {name=l207 lab=vss}
T {output clamp, about 1 kOhm near vcm} 3060 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MSOPP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l208 lab=outp}
C {lab_pin.sym} 20 1770 0 0 {name=l209 lab=vcm}
C {lab_pin.sym} -20 1800 0 0 {name=l210 lab=reset_b}
C {lab_pin.sym} 20 1800 0 0 {name=l211 lab=vdd}
T {output clamp, about 1 kOhm near vcm} 60 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1800 0 0 {name=MSONN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l212 lab=outn}
C {lab_pin.sym} 620 1830 0 0 {name=l213 lab=vcm}
C {lab_pin.sym} 580 1800 0 0 {name=l214 lab=reset}
C {lab_pin.sym} 620 1800 0 0 {name=l215 lab=vss}
T {output clamp, about 1 kOhm near vcm} 660 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=MSONP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l216 lab=outn}
C {lab_pin.sym} 1220 1770 0 0 {name=l217 lab=vcm}
C {lab_pin.sym} 1180 1800 0 0 {name=l218 lab=reset_b}
C {lab_pin.sym} 1220 1800 0 0 {name=l219 lab=vdd}
T {output clamp, about 1 kOhm near vcm} 1260 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1800 0 0 {name=MSIPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l220 lab=inp}
C {lab_pin.sym} 1820 1830 0 0 {name=l221 lab=vcm}
C {lab_pin.sym} 1780 1800 0 0 {name=l222 lab=reset}
C {lab_pin.sym} 1820 1800 0 0 {name=l223 lab=vss}
T {input clamp, small to keep the summing node light} 1860 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1800 0 0 {name=MSIPP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1830 0 0 {name=l224 lab=inp}
C {lab_pin.sym} 2420 1770 0 0 {name=l225 lab=vcm}
C {lab_pin.sym} 2380 1800 0 0 {name=l226 lab=reset_b}
C {lab_pin.sym} 2420 1800 0 0 {name=l227 lab=vdd}
T {input clamp, small to keep the summing node light} 2460 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1800 0 0 {name=MSINN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 0 {name=l228 lab=inn}
C {lab_pin.sym} 3020 1830 0 0 {name=l229 lab=vcm}
C {lab_pin.sym} 2980 1800 0 0 {name=l230 lab=reset}
C {lab_pin.sym} 3020 1800 0 0 {name=l231 lab=vss}
T {input clamp, small to keep the summing node light} 3060 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MSINP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l232 lab=inn}
C {lab_pin.sym} 20 1970 0 0 {name=l233 lab=vcm}
C {lab_pin.sym} -20 2000 0 0 {name=l234 lab=reset_b}
C {lab_pin.sym} 20 2000 0 0 {name=l235 lab=vdd}
T {input clamp, small to keep the summing node light} 60 1980 0 0 0.2 0.2 {}
C {capa.sym} 600 2000 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1970 0 0 {name=l236 lab=outp}
C {lab_pin.sym} 600 2030 0 0 {name=l237 lab=vss}
T {wire load estimate} 640 1980 0 0 0.2 0.2 {}
C {capa.sym} 1200 2000 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1970 0 0 {name=l238 lab=outn}
C {lab_pin.sym} 1200 2030 0 0 {name=l239 lab=vss}
T {wire load estimate} 1240 1980 0 0 0.2 0.2 {}
C {capa.sym} 1800 2000 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1970 0 0 {name=l240 lab=fold_p}
C {lab_pin.sym} 1800 2030 0 0 {name=l241 lab=vss}
T {wire load estimate, longer fold nets} 1840 1980 0 0 0.2 0.2 {}
C {capa.sym} 2400 2000 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 1970 0 0 {name=l242 lab=fold_n}
C {lab_pin.sym} 2400 2030 0 0 {name=l243 lab=vss}
T {wire load estimate, longer fold nets} 2440 1980 0 0 0.2 0.2 {}
C {capa.sym} 3000 2000 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 1970 0 0 {name=l244 lab=cmfb}
C {lab_pin.sym} 3000 2030 0 0 {name=l245 lab=vss}
T {wire load estimate} 3040 1980 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2170 0 0 {name=l246 lab=inp}
C {lab_pin.sym} 0 2230 0 0 {name=l247 lab=vss}
T {wire load estimate} 40 2180 0 0 0.2 0.2 {}
C {capa.sym} 600 2200 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2170 0 0 {name=l248 lab=inn}
C {lab_pin.sym} 600 2230 0 0 {name=l249 lab=vss}
T {wire load estimate} 640 2180 0 0 0.2 0.2 {}
