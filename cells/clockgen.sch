v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mibn L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=clk_b}
C {lab_pin.sym} 220 230 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vss}
T {input buffer, one gate load on clk} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=Mibp L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l5 lab=clk_b}
C {lab_pin.sym} 480 170 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 440 200 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 480 200 0 0 {name=l8 lab=vdd}
T {input buffer, one gate load on clk} 500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=Micn L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l9 lab=clk_buf}
C {lab_pin.sym} 740 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 700 200 0 0 {name=l11 lab=clk_b}
C {lab_pin.sym} 740 200 0 0 {name=l12 lab=vss}
T {true clock for the phi2e path} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=Micp L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 230 0 0 {name=l13 lab=clk_buf}
C {lab_pin.sym} 1000 170 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 960 200 0 0 {name=l15 lab=clk_b}
C {lab_pin.sym} 1000 200 0 0 {name=l16 lab=vdd}
T {true clock for the phi2e path} 1020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=Mdi_1n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l17 lab=di_1}
C {lab_pin.sym} 1260 230 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l19 lab=clk_b}
C {lab_pin.sym} 1260 200 0 0 {name=l20 lab=vss}
T {puts phi2 3 ns after clk falls} 1280 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=Mdi_1p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l21 lab=di_1}
C {lab_pin.sym} 1520 170 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l23 lab=clk_b}
C {lab_pin.sym} 1520 200 0 0 {name=l24 lab=vdd}
T {puts phi2 3 ns after clk falls} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=Mdi_2n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 170 0 0 {name=l25 lab=di_2}
C {lab_pin.sym} 1780 230 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1740 200 0 0 {name=l27 lab=di_1}
C {lab_pin.sym} 1780 200 0 0 {name=l28 lab=vss}
T {puts phi2 3 ns after clk falls} 1800 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 200 0 0 {name=Mdi_2p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 230 0 0 {name=l29 lab=di_2}
C {lab_pin.sym} 2040 170 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 2000 200 0 0 {name=l31 lab=di_1}
C {lab_pin.sym} 2040 200 0 0 {name=l32 lab=vdd}
T {puts phi2 3 ns after clk falls} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=Mdi_3n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l33 lab=di_3}
C {lab_pin.sym} 220 390 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 180 360 0 0 {name=l35 lab=di_2}
C {lab_pin.sym} 220 360 0 0 {name=l36 lab=vss}
T {puts phi2 3 ns after clk falls} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 360 0 0 {name=Mdi_3p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 390 0 0 {name=l37 lab=di_3}
C {lab_pin.sym} 480 330 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 440 360 0 0 {name=l39 lab=di_2}
C {lab_pin.sym} 480 360 0 0 {name=l40 lab=vdd}
T {puts phi2 3 ns after clk falls} 500 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 360 0 0 {name=Mdi_4n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 330 0 0 {name=l41 lab=clk_b_late}
C {lab_pin.sym} 740 390 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 700 360 0 0 {name=l43 lab=di_3}
C {lab_pin.sym} 740 360 0 0 {name=l44 lab=vss}
T {puts phi2 3 ns after clk falls} 760 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 360 0 0 {name=Mdi_4p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 390 0 0 {name=l45 lab=clk_b_late}
C {lab_pin.sym} 1000 330 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 960 360 0 0 {name=l47 lab=di_3}
C {lab_pin.sym} 1000 360 0 0 {name=l48 lab=vdd}
T {puts phi2 3 ns after clk falls} 1020 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=Md1_1n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l49 lab=d1_1}
C {lab_pin.sym} 220 550 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 180 520 0 0 {name=l51 lab=phi2}
C {lab_pin.sym} 220 520 0 0 {name=l52 lab=vss}
T {long gate sets the phi2 to phi1 gap} 240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 520 0 0 {name=Md1_1p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 550 0 0 {name=l53 lab=d1_1}
C {lab_pin.sym} 480 490 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 440 520 0 0 {name=l55 lab=phi2}
C {lab_pin.sym} 480 520 0 0 {name=l56 lab=vdd}
T {long gate sets the phi2 to phi1 gap} 500 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=Md1_2n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l57 lab=d1_2}
C {lab_pin.sym} 740 550 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 700 520 0 0 {name=l59 lab=d1_1}
C {lab_pin.sym} 740 520 0 0 {name=l60 lab=vss}
T {long gate sets the phi2 to phi1 gap} 760 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 520 0 0 {name=Md1_2p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 550 0 0 {name=l61 lab=d1_2}
C {lab_pin.sym} 1000 490 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 960 520 0 0 {name=l63 lab=d1_1}
C {lab_pin.sym} 1000 520 0 0 {name=l64 lab=vdd}
T {long gate sets the phi2 to phi1 gap} 1020 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 520 0 0 {name=Md1_3n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l65 lab=d1_3}
C {lab_pin.sym} 1260 550 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1220 520 0 0 {name=l67 lab=d1_2}
C {lab_pin.sym} 1260 520 0 0 {name=l68 lab=vss}
T {long gate sets the phi2 to phi1 gap} 1280 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=Md1_3p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 550 0 0 {name=l69 lab=d1_3}
C {lab_pin.sym} 1520 490 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1480 520 0 0 {name=l71 lab=d1_2}
C {lab_pin.sym} 1520 520 0 0 {name=l72 lab=vdd}
T {long gate sets the phi2 to phi1 gap} 1540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 520 0 0 {name=Md1_4n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 490 0 0 {name=l73 lab=phi2_late}
C {lab_pin.sym} 1780 550 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1740 520 0 0 {name=l75 lab=d1_3}
C {lab_pin.sym} 1780 520 0 0 {name=l76 lab=vss}
T {long gate sets the phi2 to phi1 gap} 1800 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 520 0 0 {name=Md1_4p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 550 0 0 {name=l77 lab=phi2_late}
C {lab_pin.sym} 2040 490 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 2000 520 0 0 {name=l79 lab=d1_3}
C {lab_pin.sym} 2040 520 0 0 {name=l80 lab=vdd}
T {long gate sets the phi2 to phi1 gap} 2060 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 680 0 0 {name=Mg1na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 650 0 0 {name=l81 lab=phi1_n}
C {lab_pin.sym} 220 710 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 180 680 0 0 {name=l83 lab=clk_b_late}
C {lab_pin.sym} 220 680 0 0 {name=l84 lab=vss}
T {phi1 gate, kept small} 240 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 680 0 0 {name=Mg1nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 650 0 0 {name=l85 lab=phi1_n}
C {lab_pin.sym} 480 710 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 440 680 0 0 {name=l87 lab=phi2_late}
C {lab_pin.sym} 480 680 0 0 {name=l88 lab=vss}
T {phi1 gate, kept small} 500 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 680 0 0 {name=Mg1pa L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 710 0 0 {name=l89 lab=g1_m}
C {lab_pin.sym} 740 650 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 700 680 0 0 {name=l91 lab=clk_b_late}
C {lab_pin.sym} 740 680 0 0 {name=l92 lab=vdd}
T {phi1 gate, kept small} 760 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 680 0 0 {name=Mg1pb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 710 0 0 {name=l93 lab=phi1_n}
C {lab_pin.sym} 1000 650 0 0 {name=l94 lab=g1_m}
C {lab_pin.sym} 960 680 0 0 {name=l95 lab=phi2_late}
C {lab_pin.sym} 1000 680 0 0 {name=l96 lab=vdd}
T {phi1 gate, kept small} 1020 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 680 0 0 {name=Mb1an L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 650 0 0 {name=l97 lab=b1_a}
C {lab_pin.sym} 1260 710 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1220 680 0 0 {name=l99 lab=phi1_n}
C {lab_pin.sym} 1260 680 0 0 {name=l100 lab=vss}
T {phi1 first buffer stage} 1280 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 680 0 0 {name=Mb1ap L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 710 0 0 {name=l101 lab=b1_a}
C {lab_pin.sym} 1520 650 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 1480 680 0 0 {name=l103 lab=phi1_n}
C {lab_pin.sym} 1520 680 0 0 {name=l104 lab=vdd}
T {phi1 first buffer stage} 1540 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 680 0 0 {name=Mb1on L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 650 0 0 {name=l105 lab=phi1}
C {lab_pin.sym} 1780 710 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1740 680 0 0 {name=l107 lab=b1_a}
C {lab_pin.sym} 1780 680 0 0 {name=l108 lab=vss}
T {drives 150 fF in 0.3 ns} 1800 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 680 0 0 {name=Mb1op L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 710 0 0 {name=l109 lab=phi1}
C {lab_pin.sym} 2040 650 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 2000 680 0 0 {name=l111 lab=b1_a}
C {lab_pin.sym} 2040 680 0 0 {name=l112 lab=vdd}
T {drives 150 fF in 0.3 ns} 2060 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 840 0 0 {name=Mb1cn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l113 lab=b1_c}
C {lab_pin.sym} 220 870 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 180 840 0 0 {name=l115 lab=b1_a}
C {lab_pin.sym} 220 840 0 0 {name=l116 lab=vss}
T {complement split stage} 240 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 840 0 0 {name=Mb1cp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 870 0 0 {name=l117 lab=b1_c}
C {lab_pin.sym} 480 810 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 440 840 0 0 {name=l119 lab=b1_a}
C {lab_pin.sym} 480 840 0 0 {name=l120 lab=vdd}
T {complement split stage} 500 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 840 0 0 {name=Mb1bn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 810 0 0 {name=l121 lab=phi1_b}
C {lab_pin.sym} 740 870 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 700 840 0 0 {name=l123 lab=b1_c}
C {lab_pin.sym} 740 840 0 0 {name=l124 lab=vss}
T {drives 150 fF in 0.3 ns} 760 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 840 0 0 {name=Mb1bp L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l125 lab=phi1_b}
C {lab_pin.sym} 1000 810 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 960 840 0 0 {name=l127 lab=b1_c}
C {lab_pin.sym} 1000 840 0 0 {name=l128 lab=vdd}
T {drives 150 fF in 0.3 ns} 1020 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=Md2_1n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l129 lab=d2_1}
C {lab_pin.sym} 220 1030 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 180 1000 0 0 {name=l131 lab=phi1}
C {lab_pin.sym} 220 1000 0 0 {name=l132 lab=vss}
T {long gate sets the phi1 to phi2 gap} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1000 0 0 {name=Md2_1p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1030 0 0 {name=l133 lab=d2_1}
C {lab_pin.sym} 480 970 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 440 1000 0 0 {name=l135 lab=phi1}
C {lab_pin.sym} 480 1000 0 0 {name=l136 lab=vdd}
T {long gate sets the phi1 to phi2 gap} 500 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=Md2_2n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l137 lab=d2_2}
C {lab_pin.sym} 740 1030 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 700 1000 0 0 {name=l139 lab=d2_1}
C {lab_pin.sym} 740 1000 0 0 {name=l140 lab=vss}
T {long gate sets the phi1 to phi2 gap} 760 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1000 0 0 {name=Md2_2p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1030 0 0 {name=l141 lab=d2_2}
C {lab_pin.sym} 1000 970 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 960 1000 0 0 {name=l143 lab=d2_1}
C {lab_pin.sym} 1000 1000 0 0 {name=l144 lab=vdd}
T {long gate sets the phi1 to phi2 gap} 1020 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1000 0 0 {name=Md2_3n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 970 0 0 {name=l145 lab=d2_3}
C {lab_pin.sym} 1260 1030 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l147 lab=d2_2}
C {lab_pin.sym} 1260 1000 0 0 {name=l148 lab=vss}
T {long gate sets the phi1 to phi2 gap} 1280 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=Md2_3p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l149 lab=d2_3}
C {lab_pin.sym} 1520 970 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l151 lab=d2_2}
C {lab_pin.sym} 1520 1000 0 0 {name=l152 lab=vdd}
T {long gate sets the phi1 to phi2 gap} 1540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1000 0 0 {name=Md2_4n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 970 0 0 {name=l153 lab=phi1_late}
C {lab_pin.sym} 1780 1030 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1740 1000 0 0 {name=l155 lab=d2_3}
C {lab_pin.sym} 1780 1000 0 0 {name=l156 lab=vss}
T {long gate sets the phi1 to phi2 gap} 1800 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1000 0 0 {name=Md2_4p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1030 0 0 {name=l157 lab=phi1_late}
C {lab_pin.sym} 2040 970 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 2000 1000 0 0 {name=l159 lab=d2_3}
C {lab_pin.sym} 2040 1000 0 0 {name=l160 lab=vdd}
T {long gate sets the phi1 to phi2 gap} 2060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1160 0 0 {name=Md3_1n L=1.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=l161 lab=d3_1}
C {lab_pin.sym} 220 1190 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 180 1160 0 0 {name=l163 lab=cmp}
C {lab_pin.sym} 220 1160 0 0 {name=l164 lab=vss}
T {holds phi2 1 ns past cmp} 240 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1160 0 0 {name=Md3_1p L=1.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1190 0 0 {name=l165 lab=d3_1}
C {lab_pin.sym} 480 1130 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 440 1160 0 0 {name=l167 lab=cmp}
C {lab_pin.sym} 480 1160 0 0 {name=l168 lab=vdd}
T {holds phi2 1 ns past cmp} 500 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1160 0 0 {name=Md3_2n L=1.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1130 0 0 {name=l169 lab=cmp_late}
C {lab_pin.sym} 740 1190 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 700 1160 0 0 {name=l171 lab=d3_1}
C {lab_pin.sym} 740 1160 0 0 {name=l172 lab=vss}
T {holds phi2 1 ns past cmp} 760 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1160 0 0 {name=Md3_2p L=1.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1190 0 0 {name=l173 lab=cmp_late}
C {lab_pin.sym} 1000 1130 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 960 1160 0 0 {name=l175 lab=d3_1}
C {lab_pin.sym} 1000 1160 0 0 {name=l176 lab=vdd}
T {holds phi2 1 ns past cmp} 1020 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1320 0 0 {name=Mg2na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1290 0 0 {name=l177 lab=phi2_n}
C {lab_pin.sym} 220 1350 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 180 1320 0 0 {name=l179 lab=phi1_late}
C {lab_pin.sym} 220 1320 0 0 {name=l180 lab=vss}
T {phi2 gate, matched to phi2e gate} 240 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1320 0 0 {name=Mg2nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1290 0 0 {name=l181 lab=phi2_n}
C {lab_pin.sym} 480 1350 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 440 1320 0 0 {name=l183 lab=cmp_late}
C {lab_pin.sym} 480 1320 0 0 {name=l184 lab=vss}
T {phi2 gate, matched to phi2e gate} 500 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1320 0 0 {name=Mg2pa L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1350 0 0 {name=l185 lab=g2_m}
C {lab_pin.sym} 740 1290 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 700 1320 0 0 {name=l187 lab=phi1_late}
C {lab_pin.sym} 740 1320 0 0 {name=l188 lab=vdd}
T {phi2 gate, matched to phi2e gate} 760 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1320 0 0 {name=Mg2pb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1350 0 0 {name=l189 lab=phi2_n}
C {lab_pin.sym} 1000 1290 0 0 {name=l190 lab=g2_m}
C {lab_pin.sym} 960 1320 0 0 {name=l191 lab=cmp_late}
C {lab_pin.sym} 1000 1320 0 0 {name=l192 lab=vdd}
T {phi2 gate, matched to phi2e gate} 1020 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1320 0 0 {name=Mb2an L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1290 0 0 {name=l193 lab=b2_a}
C {lab_pin.sym} 1260 1350 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 1220 1320 0 0 {name=l195 lab=phi2_n}
C {lab_pin.sym} 1260 1320 0 0 {name=l196 lab=vss}
T {phi2 first buffer stage} 1280 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1320 0 0 {name=Mb2ap L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1350 0 0 {name=l197 lab=b2_a}
C {lab_pin.sym} 1520 1290 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 1480 1320 0 0 {name=l199 lab=phi2_n}
C {lab_pin.sym} 1520 1320 0 0 {name=l200 lab=vdd}
T {phi2 first buffer stage} 1540 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1320 0 0 {name=Mb2on L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1290 0 0 {name=l201 lab=phi2}
C {lab_pin.sym} 1780 1350 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 1740 1320 0 0 {name=l203 lab=b2_a}
C {lab_pin.sym} 1780 1320 0 0 {name=l204 lab=vss}
T {drives 150 fF in 0.3 ns} 1800 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1320 0 0 {name=Mb2op L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1350 0 0 {name=l205 lab=phi2}
C {lab_pin.sym} 2040 1290 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 2000 1320 0 0 {name=l207 lab=b2_a}
C {lab_pin.sym} 2040 1320 0 0 {name=l208 lab=vdd}
T {drives 150 fF in 0.3 ns} 2060 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1480 0 0 {name=Mb2cn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1450 0 0 {name=l209 lab=b2_c}
C {lab_pin.sym} 220 1510 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 180 1480 0 0 {name=l211 lab=b2_a}
C {lab_pin.sym} 220 1480 0 0 {name=l212 lab=vss}
T {complement split stage} 240 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1480 0 0 {name=Mb2cp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1510 0 0 {name=l213 lab=b2_c}
C {lab_pin.sym} 480 1450 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 440 1480 0 0 {name=l215 lab=b2_a}
C {lab_pin.sym} 480 1480 0 0 {name=l216 lab=vdd}
T {complement split stage} 500 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1480 0 0 {name=Mb2bn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1450 0 0 {name=l217 lab=phi2_b}
C {lab_pin.sym} 740 1510 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 700 1480 0 0 {name=l219 lab=b2_c}
C {lab_pin.sym} 740 1480 0 0 {name=l220 lab=vss}
T {drives 150 fF in 0.3 ns} 760 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1480 0 0 {name=Mb2bp L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1510 0 0 {name=l221 lab=phi2_b}
C {lab_pin.sym} 1000 1450 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 960 1480 0 0 {name=l223 lab=b2_c}
C {lab_pin.sym} 1000 1480 0 0 {name=l224 lab=vdd}
T {drives 150 fF in 0.3 ns} 1020 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1640 0 0 {name=Mde_1n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1610 0 0 {name=l225 lab=de_1}
C {lab_pin.sym} 220 1670 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 180 1640 0 0 {name=l227 lab=clk_buf}
C {lab_pin.sym} 220 1640 0 0 {name=l228 lab=vss}
T {copy of the phi1 to phi2 delay} 240 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1640 0 0 {name=Mde_1p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1670 0 0 {name=l229 lab=de_1}
C {lab_pin.sym} 480 1610 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 440 1640 0 0 {name=l231 lab=clk_buf}
C {lab_pin.sym} 480 1640 0 0 {name=l232 lab=vdd}
T {copy of the phi1 to phi2 delay} 500 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1640 0 0 {name=Mde_2n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1610 0 0 {name=l233 lab=de_2}
C {lab_pin.sym} 740 1670 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 700 1640 0 0 {name=l235 lab=de_1}
C {lab_pin.sym} 740 1640 0 0 {name=l236 lab=vss}
T {copy of the phi1 to phi2 delay} 760 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1640 0 0 {name=Mde_2p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1670 0 0 {name=l237 lab=de_2}
C {lab_pin.sym} 1000 1610 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 960 1640 0 0 {name=l239 lab=de_1}
C {lab_pin.sym} 1000 1640 0 0 {name=l240 lab=vdd}
T {copy of the phi1 to phi2 delay} 1020 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1640 0 0 {name=Mde_3n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1610 0 0 {name=l241 lab=de_3}
C {lab_pin.sym} 1260 1670 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 1220 1640 0 0 {name=l243 lab=de_2}
C {lab_pin.sym} 1260 1640 0 0 {name=l244 lab=vss}
T {copy of the phi1 to phi2 delay} 1280 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1640 0 0 {name=Mde_3p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 0 {name=l245 lab=de_3}
C {lab_pin.sym} 1520 1610 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 1480 1640 0 0 {name=l247 lab=de_2}
C {lab_pin.sym} 1520 1640 0 0 {name=l248 lab=vdd}
T {copy of the phi1 to phi2 delay} 1540 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1640 0 0 {name=Mde_4n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1610 0 0 {name=l249 lab=clk_match}
C {lab_pin.sym} 1780 1670 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 1740 1640 0 0 {name=l251 lab=de_3}
C {lab_pin.sym} 1780 1640 0 0 {name=l252 lab=vss}
T {copy of the phi1 to phi2 delay} 1800 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1640 0 0 {name=Mde_4p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1670 0 0 {name=l253 lab=clk_match}
C {lab_pin.sym} 2040 1610 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 2000 1640 0 0 {name=l255 lab=de_3}
C {lab_pin.sym} 2040 1640 0 0 {name=l256 lab=vdd}
T {copy of the phi1 to phi2 delay} 2060 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=Mdt_1n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l257 lab=dt_1}
C {lab_pin.sym} 220 1830 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 180 1800 0 0 {name=l259 lab=clk_match}
C {lab_pin.sym} 220 1800 0 0 {name=l260 lab=vss}
T {stands in for the phi1 gate and driver} 240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1800 0 0 {name=Mdt_1p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1830 0 0 {name=l261 lab=dt_1}
C {lab_pin.sym} 480 1770 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 440 1800 0 0 {name=l263 lab=clk_match}
C {lab_pin.sym} 480 1800 0 0 {name=l264 lab=vdd}
T {stands in for the phi1 gate and driver} 500 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1800 0 0 {name=Mdt_2n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1770 0 0 {name=l265 lab=dt_2}
C {lab_pin.sym} 740 1830 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 700 1800 0 0 {name=l267 lab=dt_1}
C {lab_pin.sym} 740 1800 0 0 {name=l268 lab=vss}
T {stands in for the phi1 gate and driver} 760 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1800 0 0 {name=Mdt_2p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1830 0 0 {name=l269 lab=dt_2}
C {lab_pin.sym} 1000 1770 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 960 1800 0 0 {name=l271 lab=dt_1}
C {lab_pin.sym} 1000 1800 0 0 {name=l272 lab=vdd}
T {stands in for the phi1 gate and driver} 1020 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1800 0 0 {name=Mdt_3n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 0 {name=l273 lab=dt_3}
C {lab_pin.sym} 1260 1830 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l275 lab=dt_2}
C {lab_pin.sym} 1260 1800 0 0 {name=l276 lab=vss}
T {stands in for the phi1 gate and driver} 1280 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=Mdt_3p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 0 {name=l277 lab=dt_3}
C {lab_pin.sym} 1520 1770 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 1480 1800 0 0 {name=l279 lab=dt_2}
C {lab_pin.sym} 1520 1800 0 0 {name=l280 lab=vdd}
T {stands in for the phi1 gate and driver} 1540 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1800 0 0 {name=Mdt_4n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1770 0 0 {name=l281 lab=dt_4}
C {lab_pin.sym} 1780 1830 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 1740 1800 0 0 {name=l283 lab=dt_3}
C {lab_pin.sym} 1780 1800 0 0 {name=l284 lab=vss}
T {stands in for the phi1 gate and driver} 1800 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1800 0 0 {name=Mdt_4p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1830 0 0 {name=l285 lab=dt_4}
C {lab_pin.sym} 2040 1770 0 0 {name=l286 lab=vdd}
C {lab_pin.sym} 2000 1800 0 0 {name=l287 lab=dt_3}
C {lab_pin.sym} 2040 1800 0 0 {name=l288 lab=vdd}
T {stands in for the phi1 gate and driver} 2060 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1960 0 0 {name=Mdt_5n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1930 0 0 {name=l289 lab=dt_5}
C {lab_pin.sym} 220 1990 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 180 1960 0 0 {name=l291 lab=dt_4}
C {lab_pin.sym} 220 1960 0 0 {name=l292 lab=vss}
T {stands in for the phi1 gate and driver} 240 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1960 0 0 {name=Mdt_5p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1990 0 0 {name=l293 lab=dt_5}
C {lab_pin.sym} 480 1930 0 0 {name=l294 lab=vdd}
C {lab_pin.sym} 440 1960 0 0 {name=l295 lab=dt_4}
C {lab_pin.sym} 480 1960 0 0 {name=l296 lab=vdd}
T {stands in for the phi1 gate and driver} 500 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1960 0 0 {name=Mdt_6n L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1930 0 0 {name=l297 lab=clk_late}
C {lab_pin.sym} 740 1990 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 700 1960 0 0 {name=l299 lab=dt_5}
C {lab_pin.sym} 740 1960 0 0 {name=l300 lab=vss}
T {stands in for the phi1 gate and driver} 760 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1960 0 0 {name=Mdt_6p L=1.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1990 0 0 {name=l301 lab=clk_late}
C {lab_pin.sym} 1000 1930 0 0 {name=l302 lab=vdd}
C {lab_pin.sym} 960 1960 0 0 {name=l303 lab=dt_5}
C {lab_pin.sym} 1000 1960 0 0 {name=l304 lab=vdd}
T {stands in for the phi1 gate and driver} 1020 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2120 0 0 {name=Mg4na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2090 0 0 {name=l305 lab=phi2e_n}
C {lab_pin.sym} 220 2150 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 180 2120 0 0 {name=l307 lab=phi1_late}
C {lab_pin.sym} 220 2120 0 0 {name=l308 lab=vss}
T {phi2e gate, matched to phi2 gate} 240 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2120 0 0 {name=Mg4nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2090 0 0 {name=l309 lab=phi2e_n}
C {lab_pin.sym} 480 2150 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 440 2120 0 0 {name=l311 lab=clk_late}
C {lab_pin.sym} 480 2120 0 0 {name=l312 lab=vss}
T {phi2e gate, matched to phi2 gate} 500 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2120 0 0 {name=Mg4pa L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2150 0 0 {name=l313 lab=g4_m}
C {lab_pin.sym} 740 2090 0 0 {name=l314 lab=vdd}
C {lab_pin.sym} 700 2120 0 0 {name=l315 lab=phi1_late}
C {lab_pin.sym} 740 2120 0 0 {name=l316 lab=vdd}
T {phi2e gate, matched to phi2 gate} 760 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 2120 0 0 {name=Mg4pb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2150 0 0 {name=l317 lab=phi2e_n}
C {lab_pin.sym} 1000 2090 0 0 {name=l318 lab=g4_m}
C {lab_pin.sym} 960 2120 0 0 {name=l319 lab=clk_late}
C {lab_pin.sym} 1000 2120 0 0 {name=l320 lab=vdd}
T {phi2e gate, matched to phi2 gate} 1020 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2120 0 0 {name=Mb4an L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2090 0 0 {name=l321 lab=b4_a}
C {lab_pin.sym} 1260 2150 0 0 {name=l322 lab=vss}
C {lab_pin.sym} 1220 2120 0 0 {name=l323 lab=phi2e_n}
C {lab_pin.sym} 1260 2120 0 0 {name=l324 lab=vss}
T {phi2e first buffer stage} 1280 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2120 0 0 {name=Mb4ap L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2150 0 0 {name=l325 lab=b4_a}
C {lab_pin.sym} 1520 2090 0 0 {name=l326 lab=vdd}
C {lab_pin.sym} 1480 2120 0 0 {name=l327 lab=phi2e_n}
C {lab_pin.sym} 1520 2120 0 0 {name=l328 lab=vdd}
T {phi2e first buffer stage} 1540 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2120 0 0 {name=Mb4on L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2090 0 0 {name=l329 lab=phi2e}
C {lab_pin.sym} 1780 2150 0 0 {name=l330 lab=vss}
C {lab_pin.sym} 1740 2120 0 0 {name=l331 lab=b4_a}
C {lab_pin.sym} 1780 2120 0 0 {name=l332 lab=vss}
T {drives 150 fF in 0.3 ns} 1800 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2120 0 0 {name=Mb4op L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2150 0 0 {name=l333 lab=phi2e}
C {lab_pin.sym} 2040 2090 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} 2000 2120 0 0 {name=l335 lab=b4_a}
C {lab_pin.sym} 2040 2120 0 0 {name=l336 lab=vdd}
T {drives 150 fF in 0.3 ns} 2060 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2280 0 0 {name=Mb4cn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2250 0 0 {name=l337 lab=b4_c}
C {lab_pin.sym} 220 2310 0 0 {name=l338 lab=vss}
C {lab_pin.sym} 180 2280 0 0 {name=l339 lab=b4_a}
C {lab_pin.sym} 220 2280 0 0 {name=l340 lab=vss}
T {complement split stage} 240 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 2280 0 0 {name=Mb4cp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2310 0 0 {name=l341 lab=b4_c}
C {lab_pin.sym} 480 2250 0 0 {name=l342 lab=vdd}
C {lab_pin.sym} 440 2280 0 0 {name=l343 lab=b4_a}
C {lab_pin.sym} 480 2280 0 0 {name=l344 lab=vdd}
T {complement split stage} 500 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2280 0 0 {name=Mb4bn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2250 0 0 {name=l345 lab=phi2e_b}
C {lab_pin.sym} 740 2310 0 0 {name=l346 lab=vss}
C {lab_pin.sym} 700 2280 0 0 {name=l347 lab=b4_c}
C {lab_pin.sym} 740 2280 0 0 {name=l348 lab=vss}
T {drives 150 fF in 0.3 ns} 760 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 2280 0 0 {name=Mb4bp L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2310 0 0 {name=l349 lab=phi2e_b}
C {lab_pin.sym} 1000 2250 0 0 {name=l350 lab=vdd}
C {lab_pin.sym} 960 2280 0 0 {name=l351 lab=b4_c}
C {lab_pin.sym} 1000 2280 0 0 {name=l352 lab=vdd}
T {drives 150 fF in 0.3 ns} 1020 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2440 0 0 {name=Mg3na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2410 0 0 {name=l353 lab=cmp_n}
C {lab_pin.sym} 220 2470 0 0 {name=l354 lab=vss}
C {lab_pin.sym} 180 2440 0 0 {name=l355 lab=phi2e}
C {lab_pin.sym} 220 2440 0 0 {name=l356 lab=vss}
T {cmp gate} 240 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2440 0 0 {name=Mg3nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2410 0 0 {name=l357 lab=cmp_n}
C {lab_pin.sym} 480 2470 0 0 {name=l358 lab=vss}
C {lab_pin.sym} 440 2440 0 0 {name=l359 lab=clk_b}
C {lab_pin.sym} 480 2440 0 0 {name=l360 lab=vss}
T {cmp gate} 500 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2440 0 0 {name=Mg3pa L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2470 0 0 {name=l361 lab=g3_m}
C {lab_pin.sym} 740 2410 0 0 {name=l362 lab=vdd}
C {lab_pin.sym} 700 2440 0 0 {name=l363 lab=phi2e}
C {lab_pin.sym} 740 2440 0 0 {name=l364 lab=vdd}
T {cmp gate} 760 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 2440 0 0 {name=Mg3pb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2470 0 0 {name=l365 lab=cmp_n}
C {lab_pin.sym} 1000 2410 0 0 {name=l366 lab=g3_m}
C {lab_pin.sym} 960 2440 0 0 {name=l367 lab=clk_b}
C {lab_pin.sym} 1000 2440 0 0 {name=l368 lab=vdd}
T {cmp gate} 1020 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2440 0 0 {name=Mb3an L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2410 0 0 {name=l369 lab=cmp_a}
C {lab_pin.sym} 1260 2470 0 0 {name=l370 lab=vss}
C {lab_pin.sym} 1220 2440 0 0 {name=l371 lab=cmp_n}
C {lab_pin.sym} 1260 2440 0 0 {name=l372 lab=vss}
T {cmp buffer} 1280 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2440 0 0 {name=Mb3ap L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2470 0 0 {name=l373 lab=cmp_a}
C {lab_pin.sym} 1520 2410 0 0 {name=l374 lab=vdd}
C {lab_pin.sym} 1480 2440 0 0 {name=l375 lab=cmp_n}
C {lab_pin.sym} 1520 2440 0 0 {name=l376 lab=vdd}
T {cmp buffer} 1540 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2440 0 0 {name=Mb3on L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2410 0 0 {name=l377 lab=cmp}
C {lab_pin.sym} 1780 2470 0 0 {name=l378 lab=vss}
C {lab_pin.sym} 1740 2440 0 0 {name=l379 lab=cmp_a}
C {lab_pin.sym} 1780 2440 0 0 {name=l380 lab=vss}
T {drives two comparator clocks, 50 fF} 1800 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2440 0 0 {name=Mb3op L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2470 0 0 {name=l381 lab=cmp}
C {lab_pin.sym} 2040 2410 0 0 {name=l382 lab=vdd}
C {lab_pin.sym} 2000 2440 0 0 {name=l383 lab=cmp_a}
C {lab_pin.sym} 2040 2440 0 0 {name=l384 lab=vdd}
T {drives two comparator clocks, 50 fF} 2060 2380 0 0 0.2 0.2 {}
C {capa.sym} 200 2600 0 0 {name=Cw_phi1_late value=2f}
C {lab_pin.sym} 200 2570 0 0 {name=l385 lab=phi1_late}
C {lab_pin.sym} 200 2630 0 0 {name=l386 lab=vss}
T {wire load estimate} 230 2540 0 0 0.2 0.2 {}
C {capa.sym} 460 2600 0 0 {name=Cw_phi2_late value=2f}
C {lab_pin.sym} 460 2570 0 0 {name=l387 lab=phi2_late}
C {lab_pin.sym} 460 2630 0 0 {name=l388 lab=vss}
T {wire load estimate} 490 2540 0 0 0.2 0.2 {}
C {capa.sym} 720 2600 0 0 {name=Cw_cmp_late value=2f}
C {lab_pin.sym} 720 2570 0 0 {name=l389 lab=cmp_late}
C {lab_pin.sym} 720 2630 0 0 {name=l390 lab=vss}
T {wire load estimate} 750 2540 0 0 0.2 0.2 {}
C {capa.sym} 980 2600 0 0 {name=Cw_clk_late value=2f}
C {lab_pin.sym} 980 2570 0 0 {name=l391 lab=clk_late}
C {lab_pin.sym} 980 2630 0 0 {name=l392 lab=vss}
T {wire load estimate} 1010 2540 0 0 0.2 0.2 {}
C {ipin.sym} 200 2920 0 0 {name=p1 lab=clk}
C {opin.sym} 200 2940 0 0 {name=p2 lab=phi1}
C {opin.sym} 200 2960 0 0 {name=p3 lab=phi1_b}
C {opin.sym} 200 2980 0 0 {name=p4 lab=phi2}
C {opin.sym} 200 3000 0 0 {name=p5 lab=phi2_b}
C {opin.sym} 200 3020 0 0 {name=p6 lab=phi2e}
C {opin.sym} 200 3040 0 0 {name=p7 lab=phi2e_b}
C {opin.sym} 200 3060 0 0 {name=p8 lab=cmp}
C {iopin.sym} 200 3080 0 0 {name=p9 lab=vdd}
C {iopin.sym} 200 3100 0 0 {name=p10 lab=vss}
