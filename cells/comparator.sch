v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mseln L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=look_b}
C {lab_pin.sym} 220 230 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=look_input}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vss}
T {minimum, select changes once a cycle} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=Mselp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l5 lab=look_b}
C {lab_pin.sym} 480 170 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 440 200 0 0 {name=l7 lab=look_input}
C {lab_pin.sym} 480 200 0 0 {name=l8 lab=vdd}
T {minimum, select changes once a cycle} 500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 360 0 0 {name=Msipn L=0.5 W=1.0 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l9 lab=sel_p}
C {lab_pin.sym} 220 390 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 180 360 0 0 {name=l11 lab=look_input}
C {lab_pin.sym} 220 360 0 0 {name=l12 lab=vss}
T {native, under 3 kohm near both thresholds at every corner} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 460 360 0 0 {name=Msinn L=0.5 W=1.0 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 480 330 0 0 {name=l13 lab=sel_n}
C {lab_pin.sym} 480 390 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 440 360 0 0 {name=l15 lab=look_input}
C {lab_pin.sym} 480 360 0 0 {name=l16 lab=vss}
T {native, under 3 kohm near both thresholds at every corner} 500 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 720 360 0 0 {name=Msrpn L=0.5 W=1.0 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 740 330 0 0 {name=l17 lab=sel_p}
C {lab_pin.sym} 740 390 0 0 {name=l18 lab=resp}
C {lab_pin.sym} 700 360 0 0 {name=l19 lab=look_b}
C {lab_pin.sym} 740 360 0 0 {name=l20 lab=vss}
T {native, under 3 kohm near both thresholds at every corner} 760 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 980 360 0 0 {name=Msrnn L=0.5 W=1.0 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1000 330 0 0 {name=l21 lab=sel_n}
C {lab_pin.sym} 1000 390 0 0 {name=l22 lab=resn}
C {lab_pin.sym} 960 360 0 0 {name=l23 lab=look_b}
C {lab_pin.sym} 1000 360 0 0 {name=l24 lab=vss}
T {native, under 3 kohm near both thresholds at every corner} 1020 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 520 0 0 {name=Mrefpn L=0.5 W=1.0 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l25 lab=ref_p}
C {lab_pin.sym} 220 550 0 0 {name=l26 lab=refp}
C {lab_pin.sym} 180 520 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 520 0 0 {name=l28 lab=vss}
T {same as a selection switch so both pairs see one kickback} 240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 460 520 0 0 {name=Mrefnn L=0.5 W=1.0 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l29 lab=ref_n}
C {lab_pin.sym} 480 550 0 0 {name=l30 lab=refn}
C {lab_pin.sym} 440 520 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 480 520 0 0 {name=l32 lab=vss}
T {same as a selection switch so both pairs see one kickback} 500 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 680 0 0 {name=Min1 L=1.5 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 650 0 0 {name=l33 lab=left}
C {lab_pin.sym} 220 710 0 0 {name=l34 lab=tail}
C {lab_pin.sym} 180 680 0 0 {name=l35 lab=sel_p}
C {lab_pin.sym} 220 680 0 0 {name=l36 lab=vss}
T {long so both sides conduct at vref/8 apart, area sets the mismatch} 240 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 680 0 0 {name=Min2 L=1.5 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 650 0 0 {name=l37 lab=left}
C {lab_pin.sym} 480 710 0 0 {name=l38 lab=tail}
C {lab_pin.sym} 440 680 0 0 {name=l39 lab=ref_n}
C {lab_pin.sym} 480 680 0 0 {name=l40 lab=vss}
T {long so both sides conduct at vref/8 apart, area sets the mismatch} 500 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 680 0 0 {name=Min3 L=1.5 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 650 0 0 {name=l41 lab=right}
C {lab_pin.sym} 740 710 0 0 {name=l42 lab=tail}
C {lab_pin.sym} 700 680 0 0 {name=l43 lab=sel_n}
C {lab_pin.sym} 740 680 0 0 {name=l44 lab=vss}
T {long so both sides conduct at vref/8 apart, area sets the mismatch} 760 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 680 0 0 {name=Min4 L=1.5 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 650 0 0 {name=l45 lab=right}
C {lab_pin.sym} 1000 710 0 0 {name=l46 lab=tail}
C {lab_pin.sym} 960 680 0 0 {name=l47 lab=ref_p}
C {lab_pin.sym} 1000 680 0 0 {name=l48 lab=vss}
T {long so both sides conduct at vref/8 apart, area sets the mismatch} 1020 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 680 0 0 {name=Mtail L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 650 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 1260 710 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1220 680 0 0 {name=l51 lab=cmp}
C {lab_pin.sym} 1260 680 0 0 {name=l52 lab=vss}
T {switch, far stronger than the pairs} 1280 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 840 0 0 {name=Mxnl L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l53 lab=out_l}
C {lab_pin.sym} 220 870 0 0 {name=l54 lab=left}
C {lab_pin.sym} 180 840 0 0 {name=l55 lab=out_r}
C {lab_pin.sym} 220 840 0 0 {name=l56 lab=vss}
T {regenerative pair, wide for its own offset} 240 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 840 0 0 {name=Mxnr L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 810 0 0 {name=l57 lab=out_r}
C {lab_pin.sym} 480 870 0 0 {name=l58 lab=right}
C {lab_pin.sym} 440 840 0 0 {name=l59 lab=out_l}
C {lab_pin.sym} 480 840 0 0 {name=l60 lab=vss}
T {regenerative pair, wide for its own offset} 500 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 840 0 0 {name=Mxpl L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 870 0 0 {name=l61 lab=out_l}
C {lab_pin.sym} 740 810 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 700 840 0 0 {name=l63 lab=out_r}
C {lab_pin.sym} 740 840 0 0 {name=l64 lab=vdd}
T {regenerative pair, small for speed} 760 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 840 0 0 {name=Mxpr L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l65 lab=out_r}
C {lab_pin.sym} 1000 810 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 960 840 0 0 {name=l67 lab=out_l}
C {lab_pin.sym} 1000 840 0 0 {name=l68 lab=vdd}
T {regenerative pair, small for speed} 1020 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 840 0 0 {name=Mrol L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 870 0 0 {name=l69 lab=out_l}
C {lab_pin.sym} 1260 810 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1220 840 0 0 {name=l71 lab=cmp}
C {lab_pin.sym} 1260 840 0 0 {name=l72 lab=vdd}
T {precharge within the reset half} 1280 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 840 0 0 {name=Mror L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l73 lab=out_r}
C {lab_pin.sym} 1520 810 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1480 840 0 0 {name=l75 lab=cmp}
C {lab_pin.sym} 1520 840 0 0 {name=l76 lab=vdd}
T {precharge within the reset half} 1540 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 840 0 0 {name=Mrl L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 870 0 0 {name=l77 lab=left}
C {lab_pin.sym} 1780 810 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1740 840 0 0 {name=l79 lab=cmp}
C {lab_pin.sym} 1780 840 0 0 {name=l80 lab=vdd}
T {weak because it still conducts while cmp rises} 1800 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 840 0 0 {name=Mrr L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 870 0 0 {name=l81 lab=right}
C {lab_pin.sym} 2040 810 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 2000 840 0 0 {name=l83 lab=cmp}
C {lab_pin.sym} 2040 840 0 0 {name=l84 lab=vdd}
T {weak because it still conducts while cmp rises} 2060 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=Msln L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l85 lab=set}
C {lab_pin.sym} 220 1030 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 180 1000 0 0 {name=l87 lab=out_l}
C {lab_pin.sym} 220 1000 0 0 {name=l88 lab=vss}
T {minimum, one equal load on each strongarm side} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1000 0 0 {name=Mslp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1030 0 0 {name=l89 lab=set}
C {lab_pin.sym} 480 970 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 440 1000 0 0 {name=l91 lab=out_l}
C {lab_pin.sym} 480 1000 0 0 {name=l92 lab=vdd}
T {minimum, one equal load on each strongarm side} 500 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=Msrn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l93 lab=reset}
C {lab_pin.sym} 740 1030 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 700 1000 0 0 {name=l95 lab=out_r}
C {lab_pin.sym} 740 1000 0 0 {name=l96 lab=vss}
T {minimum, one equal load on each strongarm side} 760 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1000 0 0 {name=Msrp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1030 0 0 {name=l97 lab=reset}
C {lab_pin.sym} 1000 970 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 960 1000 0 0 {name=l99 lab=out_r}
C {lab_pin.sym} 1000 1000 0 0 {name=l100 lab=vdd}
T {minimum, one equal load on each strongarm side} 1020 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1000 0 0 {name=Mlsna L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 970 0 0 {name=l101 lab=out}
C {lab_pin.sym} 1260 1030 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l103 lab=reset}
C {lab_pin.sym} 1260 1000 0 0 {name=l104 lab=vss}
T {drives the logic bridge} 1280 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=Mlsnb L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l105 lab=out}
C {lab_pin.sym} 1520 1030 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1480 1000 0 0 {name=l107 lab=out_b}
C {lab_pin.sym} 1520 1000 0 0 {name=l108 lab=vss}
T {drives the logic bridge} 1540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1000 0 0 {name=Mlspa L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1030 0 0 {name=l109 lab=ls_m}
C {lab_pin.sym} 1780 970 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1740 1000 0 0 {name=l111 lab=reset}
C {lab_pin.sym} 1780 1000 0 0 {name=l112 lab=vdd}
T {drives the logic bridge} 1800 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1000 0 0 {name=Mlspb L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1030 0 0 {name=l113 lab=out}
C {lab_pin.sym} 2040 970 0 0 {name=l114 lab=ls_m}
C {lab_pin.sym} 2000 1000 0 0 {name=l115 lab=out_b}
C {lab_pin.sym} 2040 1000 0 0 {name=l116 lab=vdd}
T {drives the logic bridge} 2060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1160 0 0 {name=Mlrna L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=l117 lab=out_b}
C {lab_pin.sym} 220 1190 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 180 1160 0 0 {name=l119 lab=set}
C {lab_pin.sym} 220 1160 0 0 {name=l120 lab=vss}
T {matches the other latch gate} 240 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1160 0 0 {name=Mlrnb L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1130 0 0 {name=l121 lab=out_b}
C {lab_pin.sym} 480 1190 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 440 1160 0 0 {name=l123 lab=out}
C {lab_pin.sym} 480 1160 0 0 {name=l124 lab=vss}
T {matches the other latch gate} 500 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1160 0 0 {name=Mlrpa L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1190 0 0 {name=l125 lab=lr_m}
C {lab_pin.sym} 740 1130 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 700 1160 0 0 {name=l127 lab=set}
C {lab_pin.sym} 740 1160 0 0 {name=l128 lab=vdd}
T {matches the other latch gate} 760 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1160 0 0 {name=Mlrpb L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1190 0 0 {name=l129 lab=out_b}
C {lab_pin.sym} 1000 1130 0 0 {name=l130 lab=lr_m}
C {lab_pin.sym} 960 1160 0 0 {name=l131 lab=out}
C {lab_pin.sym} 1000 1160 0 0 {name=l132 lab=vdd}
T {matches the other latch gate} 1020 1100 0 0 0.2 0.2 {}
C {capa.sym} 200 1320 0 0 {name=Cw_sel_p value=1f}
C {lab_pin.sym} 200 1290 0 0 {name=l133 lab=sel_p}
C {lab_pin.sym} 200 1350 0 0 {name=l134 lab=vss}
T {wire load estimate} 230 1260 0 0 0.2 0.2 {}
C {capa.sym} 460 1320 0 0 {name=Cw_sel_n value=1f}
C {lab_pin.sym} 460 1290 0 0 {name=l135 lab=sel_n}
C {lab_pin.sym} 460 1350 0 0 {name=l136 lab=vss}
T {wire load estimate} 490 1260 0 0 0.2 0.2 {}
C {capa.sym} 720 1320 0 0 {name=Cw_out_l value=1f}
C {lab_pin.sym} 720 1290 0 0 {name=l137 lab=out_l}
C {lab_pin.sym} 720 1350 0 0 {name=l138 lab=vss}
T {wire load estimate} 750 1260 0 0 0.2 0.2 {}
C {capa.sym} 980 1320 0 0 {name=Cw_out_r value=1f}
C {lab_pin.sym} 980 1290 0 0 {name=l139 lab=out_r}
C {lab_pin.sym} 980 1350 0 0 {name=l140 lab=vss}
T {wire load estimate} 1010 1260 0 0 0.2 0.2 {}
C {ipin.sym} 200 1640 0 0 {name=p1 lab=inp}
C {ipin.sym} 200 1660 0 0 {name=p2 lab=inn}
C {ipin.sym} 200 1680 0 0 {name=p3 lab=resp}
C {ipin.sym} 200 1700 0 0 {name=p4 lab=resn}
C {ipin.sym} 200 1720 0 0 {name=p5 lab=look_input}
C {ipin.sym} 200 1740 0 0 {name=p6 lab=refp}
C {ipin.sym} 200 1760 0 0 {name=p7 lab=refn}
C {ipin.sym} 200 1780 0 0 {name=p8 lab=cmp}
C {opin.sym} 200 1800 0 0 {name=p9 lab=out}
C {iopin.sym} 200 1820 0 0 {name=p10 lab=vdd}
C {iopin.sym} 200 1840 0 0 {name=p11 lab=vss}
