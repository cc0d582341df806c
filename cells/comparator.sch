v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 860 100 880 100 {}
N 880 100 1020 100 {}
N 1020 100 1420 100 {}
N 1420 100 1560 100 {}
N 1560 100 1580 100 {}
N 880 100 880 170 {}
N 1020 100 1020 170 {}
N 1420 100 1420 170 {}
N 1560 100 1560 170 {}
N 1020 230 1020 250 {}
N 1020 250 1020 270 {}
N 1020 270 1020 310 {}
N 1420 230 1420 270 {}
N 1420 270 1420 290 {}
N 1420 290 1420 310 {}
N 980 200 980 290 {}
N 980 290 980 340 {}
N 1460 200 1460 250 {}
N 1460 250 1460 340 {}
N 1020 250 1460 250 {}
N 980 290 1420 290 {}
N 880 230 880 270 {}
N 880 270 1020 270 {}
N 1560 230 1560 270 {}
N 1420 270 1560 270 {}
N 1020 370 1020 410 {}
N 1020 410 1020 470 {}
N 1420 370 1420 410 {}
N 1420 410 1420 470 {}
N 880 410 1020 410 {}
N 1420 410 1560 410 {}
N 920 470 1020 470 {}
N 1420 470 1520 470 {}
N 1020 530 1020 580 {}
N 920 530 920 580 {}
N 1420 530 1420 580 {}
N 1520 530 1520 580 {}
N 920 580 1020 580 {}
N 1020 580 1220 580 {}
N 1220 580 1420 580 {}
N 1420 580 1520 580 {}
N 1220 580 1220 620 {}
N 1220 680 1220 720 {}
N 160 60 840 60 {}
N 840 60 1600 60 {}
N 840 60 840 200 {}
N 840 200 840 380 {}
N 840 380 840 650 {}
N 840 650 1180 650 {}
N 1600 60 1600 200 {}
N 1600 200 1600 380 {}
N 320 870 320 900 {}
N 320 900 320 930 {}
N 280 840 280 900 {}
N 280 900 280 960 {}
N 320 750 320 810 {}
N 320 990 320 1050 {}
N 260 750 320 750 {}
N 320 750 340 750 {}
N 260 1050 320 1050 {}
N 320 1050 340 1050 {}
N 160 900 220 900 {}
N 220 900 280 900 {}
N 580 440 580 530 {}
N 580 440 720 440 {}
N 720 440 800 440 {}
N 800 440 960 440 {}
N 960 440 960 500 {}
N 960 500 980 500 {}
N 720 440 720 530 {}
N 220 560 220 900 {}
N 220 560 540 560 {}
N 320 900 640 900 {}
N 640 560 640 900 {}
N 640 900 640 1020 {}
N 640 560 680 560 {}
N 480 640 580 640 {}
N 580 590 580 640 {}
N 480 680 720 680 {}
N 720 590 720 680 {}
N 720 750 860 750 {}
N 860 500 860 750 {}
N 860 500 880 500 {}
N 480 860 720 860 {}
N 720 810 720 860 {}
N 1820 440 1820 530 {}
N 1480 440 1640 440 {}
N 1640 440 1680 440 {}
N 1680 440 1820 440 {}
N 1480 440 1480 500 {}
N 1460 500 1480 500 {}
N 1680 440 1680 530 {}
N 220 900 220 1060 {}
N 220 1060 1900 1060 {}
N 1900 560 1900 1060 {}
N 1860 560 1900 560 {}
N 640 1020 1760 1020 {}
N 1760 560 1760 1020 {}
N 1720 560 1760 560 {}
N 1820 640 1960 640 {}
N 1820 590 1820 640 {}
N 1680 680 1960 680 {}
N 1680 590 1680 680 {}
N 1580 750 1680 750 {}
N 1580 500 1580 750 {}
N 1560 500 1580 500 {}
N 1680 860 1960 860 {}
N 1680 810 1680 860 {}
N 2280 210 2380 210 {}
N 2380 210 2620 210 {}
N 2620 210 2720 210 {}
N 2280 550 2380 550 {}
N 2380 550 2620 550 {}
N 2620 550 2700 550 {}
N 2700 550 2720 550 {}
N 2280 710 2380 710 {}
N 2380 710 2620 710 {}
N 2620 710 2720 710 {}
N 2280 1050 2380 1050 {}
N 2380 1050 2620 1050 {}
N 2620 1050 2700 1050 {}
N 2700 1050 2720 1050 {}
N 2380 370 2380 400 {}
N 2380 400 2380 430 {}
N 2340 340 2340 400 {}
N 2340 400 2340 460 {}
N 2380 210 2380 310 {}
N 2380 490 2380 550 {}
N 2380 870 2380 900 {}
N 2380 900 2380 930 {}
N 2340 840 2340 900 {}
N 2340 900 2340 960 {}
N 2380 710 2380 810 {}
N 2380 990 2380 1050 {}
N 1560 270 1800 270 {}
N 1800 270 2100 270 {}
N 2100 270 2100 400 {}
N 2100 400 2340 400 {}
N 1460 250 2140 250 {}
N 2140 250 2140 700 {}
N 2140 700 2140 900 {}
N 2140 900 2340 900 {}
N 2140 700 2200 700 {}
N 2620 210 2620 240 {}
N 2620 300 2620 310 {}
N 2620 370 2620 400 {}
N 2620 400 2620 430 {}
N 2620 400 2700 400 {}
N 2700 400 2700 430 {}
N 2620 490 2620 550 {}
N 2700 490 2700 550 {}
N 2540 270 2580 270 {}
N 2540 460 2580 460 {}
N 2540 270 2540 400 {}
N 2540 400 2540 460 {}
N 2500 340 2580 340 {}
N 2500 340 2500 520 {}
N 2500 520 2650 520 {}
N 2650 460 2650 520 {}
N 2650 460 2660 460 {}
N 2620 710 2620 740 {}
N 2620 800 2620 810 {}
N 2620 870 2620 900 {}
N 2620 900 2620 930 {}
N 2620 900 2700 900 {}
N 2700 900 2700 930 {}
N 2620 990 2620 1050 {}
N 2700 990 2700 1050 {}
N 2540 770 2580 770 {}
N 2540 960 2580 960 {}
N 2540 770 2540 900 {}
N 2540 900 2540 960 {}
N 2500 840 2580 840 {}
N 2500 840 2500 1020 {}
N 2500 1020 2650 1020 {}
N 2650 960 2650 1020 {}
N 2650 960 2660 960 {}
N 2380 400 2540 400 {}
N 2380 900 2540 900 {}
N 2700 400 2760 400 {}
N 2760 400 2880 400 {}
N 2880 400 2900 400 {}
N 2760 400 2760 680 {}
N 2500 680 2760 680 {}
N 2500 680 2500 840 {}
N 2700 900 2780 900 {}
N 2780 180 2780 900 {}
N 2500 180 2780 180 {}
N 2500 180 2500 340 {}
N 2280 1110 2380 1110 {}
N 2380 1110 2440 1110 {}
N 2280 1450 2380 1450 {}
N 2380 1450 2440 1450 {}
N 2380 1270 2380 1300 {}
N 2380 1300 2380 1330 {}
N 2340 1240 2340 1300 {}
N 2340 1300 2340 1360 {}
N 2380 1110 2380 1210 {}
N 2380 1390 2380 1450 {}
N 1600 60 2240 60 {}
N 2240 60 2240 1300 {}
N 2240 1300 2340 1300 {}
N 2880 1270 2880 1310 {}
N 2880 1370 2880 1400 {}
N 2880 400 2880 1210 {}
N 1900 1060 1900 1500 {}
N 1900 1500 2800 1500 {}
N 2800 1240 2800 1500 {}
N 2800 1240 2840 1240 {}
N 2380 1300 2760 1300 {}
N 2760 1300 2760 1340 {}
N 2760 1340 2840 1340 {}
C {lab_pin.sym} 860 100 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 200 0 0 {name=Mrol L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 200 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=Mxpl L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 200 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 1 {name=Mxpr L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1580 200 0 1 {name=Mror L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 200 0 0 {name=l5 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 340 0 0 {name=Mxnl L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 340 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 340 0 1 {name=Mxnr L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 340 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 380 0 0 {name=Mrl L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 380 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1580 380 0 1 {name=Mrr L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 380 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 880 350 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1560 350 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=Min1 L=1.5 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 500 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 500 0 0 {name=Min2 L=1.5 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 500 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 500 0 1 {name=Min3 L=1.5 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 500 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 500 0 1 {name=Min4 L=1.5 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 500 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 650 0 0 {name=Mtail L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 650 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 840 0 0 {name=Mselp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 840 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=Mseln L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 960 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 260 750 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 260 1050 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 560 560 0 0 {name=Msipn L=0.5 W=1.0 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 580 560 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 560 0 0 {name=Msrpn L=0.5 W=1.0 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 720 560 0 1 {name=l25 lab=vss}
C {capa.sym} 800 470 0 0 {name=Cw_sel_p value=1f}
C {lab_pin.sym} 800 500 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 780 0 0 {name=Mrefnn L=0.5 W=1.0 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 720 780 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 680 780 0 0 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1840 560 0 1 {name=Msinn L=0.5 W=1.0 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1820 560 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1700 560 0 1 {name=Msrnn L=0.5 W=1.0 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1680 560 0 0 {name=l33 lab=vss}
C {capa.sym} 1640 470 0 0 {name=Cw_sel_n value=1f}
C {lab_pin.sym} 1640 500 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1700 780 0 1 {name=Mrefpn L=0.5 W=1.0 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1680 780 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1720 780 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 2280 210 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 2280 550 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2280 710 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 2280 1050 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2360 340 0 0 {name=Msrp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 340 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2360 460 0 0 {name=Msrn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 460 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2360 840 0 0 {name=Mslp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 840 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2360 960 0 0 {name=Msln L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 960 0 1 {name=l47 lab=vss}
C {capa.sym} 1800 300 0 0 {name=Cw_out_r value=1f}
C {lab_pin.sym} 1800 330 0 0 {name=l48 lab=vss}
C {capa.sym} 2200 730 0 0 {name=Cw_out_l value=1f}
C {lab_pin.sym} 2200 760 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 270 0 0 {name=Mlspa L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 340 0 0 {name=Mlspb L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 340 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 460 0 0 {name=Mlsna L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 460 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2680 460 0 0 {name=Mlsnb L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 460 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 770 0 0 {name=Mlrpa L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 840 0 0 {name=Mlrpb L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 840 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 960 0 0 {name=Mlrna L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 960 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2680 960 0 0 {name=Mlrnb L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 960 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2280 1110 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2280 1450 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2360 1240 0 0 {name=Mcbp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1240 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1360 0 0 {name=Mcbn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1360 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2860 1240 0 0 {name=Mstart_a L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 1240 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2860 1340 0 0 {name=Mstart_b L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 1340 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 2880 1400 0 0 {name=l65 lab=vss}
C {ipin.sym} 480 640 0 0 {name=p26 lab=inp}
C {ipin.sym} 1960 640 2 0 {name=p34 lab=inn}
C {ipin.sym} 480 680 0 0 {name=p27 lab=resp}
C {ipin.sym} 1960 680 2 0 {name=p35 lab=resn}
C {ipin.sym} 160 900 0 0 {name=p23 lab=look_input}
C {ipin.sym} 1960 860 2 0 {name=p39 lab=refp}
C {ipin.sym} 480 860 0 0 {name=p31 lab=refn}
C {ipin.sym} 160 60 0 0 {name=p18 lab=cmp}
C {opin.sym} 2900 400 0 0 {name=p58 lab=out}
C {iopin.sym} 160 1200 0 0 {name=p66 lab=vdd}
C {iopin.sym} 160 1240 0 0 {name=p67 lab=vss}
T {precharge within the reset half} 700 120 0 0 0.2 0.2 {}
T {regenerative pair, small for speed} 1000 120 0 0 0.2 0.2 {}
T {precharge within the reset half} 1640 120 0 0 0.2 0.2 {}
T {regenerative pair, wide for its own offset} 1060 350 0 0 0.2 0.2 {}
T {weak because it still conducts while cmp rises} 640 330 0 0 0.2 0.2 {}
T {long so both sides conduct at vref/8 apart, area sets the mismatch} 960 600 0 0 0.2 0.2 {}
T {switch, far stronger than the pairs} 1250 660 0 0 0.2 0.2 {}
T {minimum, select changes once a cycle} 160 1070 0 0 0.2 0.2 {}
T {native, under 3 kohm near both thresholds at every corner} 440 400 0 0 0.2 0.2 {}
T {wire load estimate} 810 400 0 0 0.2 0.2 {}
T {same as a selection switch so both pairs see one kickback} 440 830 0 0 0.2 0.2 {}
T {wire load estimate} 1650 400 0 0 0.2 0.2 {}
T {minimum, one equal load on each strongarm side} 2300 570 0 0 0.2 0.2 {}
T {wire load estimates} 1820 320 0 0 0.2 0.2 {}
T {drives the logic bridge, each gate matches the other} 2560 580 0 0 0.2 0.2 {}
T {minimum, drives two gates} 2300 1470 0 0 0.2 0.2 {}
T {wide enough to beat the 2 um pfet stack of the latch} 2920 1200 0 0 0.2 0.2 {}
T {clears out in each reset half while look_input is high (reset and the first step), so the latch never starts metastable} 2300 1560 0 0 0.2 0.2 {}
T {the clear starts only once cmp has fallen, after the logic has captured d1 at clk falling} 2300 1590 0 0 0.2 0.2 {}
