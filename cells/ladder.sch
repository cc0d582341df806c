v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l1 lab=vrefp}
C {lab_pin.sym} 200 230 0 0 {name=l2 lab=upper_1}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=vss}
T {unit of 6.9 kOhm, 14.5 uA, 16.5 uA when resistors are low} 230 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 200 0 0 {name=R2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 170 0 0 {name=l4 lab=upper_1}
C {lab_pin.sym} 460 230 0 0 {name=l5 lab=upper_2}
C {lab_pin.sym} 440 200 0 0 {name=l6 lab=vss}
T {unit of 6.9 kOhm, 14.5 uA, 16.5 uA when resistors are low} 490 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=R3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 170 0 0 {name=l7 lab=upper_2}
C {lab_pin.sym} 720 230 0 0 {name=l8 lab=tap_hi}
C {lab_pin.sym} 700 200 0 0 {name=l9 lab=vss}
T {unit of 6.9 kOhm, 14.5 uA, 16.5 uA when resistors are low} 750 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=R4 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 170 0 0 {name=l10 lab=tap_hi}
C {lab_pin.sym} 980 230 0 0 {name=l11 lab=middle_1}
C {lab_pin.sym} 960 200 0 0 {name=l12 lab=vss}
T {unit of 6.9 kOhm, 14.5 uA, 16.5 uA when resistors are low} 1010 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 200 0 0 {name=R5 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 170 0 0 {name=l13 lab=middle_1}
C {lab_pin.sym} 1240 230 0 0 {name=l14 lab=tap_lo}
C {lab_pin.sym} 1220 200 0 0 {name=l15 lab=vss}
T {unit of 6.9 kOhm, 14.5 uA, 16.5 uA when resistors are low} 1270 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=R6 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 0 {name=l16 lab=tap_lo}
C {lab_pin.sym} 1500 230 0 0 {name=l17 lab=lower_1}
C {lab_pin.sym} 1480 200 0 0 {name=l18 lab=vss}
T {unit of 6.9 kOhm, 14.5 uA, 16.5 uA when resistors are low} 1530 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 360 0 0 {name=R7 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 330 0 0 {name=l19 lab=lower_1}
C {lab_pin.sym} 200 390 0 0 {name=l20 lab=lower_2}
C {lab_pin.sym} 180 360 0 0 {name=l21 lab=vss}
T {unit of 6.9 kOhm, 14.5 uA, 16.5 uA when resistors are low} 230 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 360 0 0 {name=R8 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 330 0 0 {name=l22 lab=lower_2}
C {lab_pin.sym} 460 390 0 0 {name=l23 lab=vrefn}
C {lab_pin.sym} 440 360 0 0 {name=l24 lab=vss}
T {unit of 6.9 kOhm, 14.5 uA, 16.5 uA when resistors are low} 490 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 520 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 490 0 0 {name=l25 lab=tap_hi}
C {lab_pin.sym} 200 550 0 0 {name=l26 lab=vss}
T {1.6 pF against 12.9 kOhm, settles a kick in 20 ns} 230 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 520 0 0 {name=C2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 490 0 0 {name=l27 lab=tap_lo}
C {lab_pin.sym} 460 550 0 0 {name=l28 lab=vss}
T {1.6 pF against 12.9 kOhm, settles a kick in 20 ns} 490 460 0 0 0.2 0.2 {}
C {capa.sym} 720 520 0 0 {name=Cw_hi value=5f}
C {lab_pin.sym} 720 490 0 0 {name=l29 lab=tap_hi}
C {lab_pin.sym} 720 550 0 0 {name=l30 lab=vss}
T {wire load estimate} 750 460 0 0 0.2 0.2 {}
C {capa.sym} 980 520 0 0 {name=Cw_lo value=5f}
C {lab_pin.sym} 980 490 0 0 {name=l31 lab=tap_lo}
C {lab_pin.sym} 980 550 0 0 {name=l32 lab=vss}
T {wire load estimate} 1010 460 0 0 0.2 0.2 {}
C {iopin.sym} 200 840 0 0 {name=p1 lab=vrefp}
C {iopin.sym} 200 860 0 0 {name=p2 lab=vrefn}
C {opin.sym} 200 880 0 0 {name=p3 lab=tap_hi}
C {opin.sym} 200 900 0 0 {name=p4 lab=tap_lo}
C {iopin.sym} 200 920 0 0 {name=p5 lab=vss}
