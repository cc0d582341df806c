v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 400 120 400 170 {}
N 300 120 400 120 {}
N 400 230 400 270 {}
N 400 330 400 370 {}
N 400 430 400 450 {}
N 400 450 400 470 {}
N 400 530 400 570 {}
N 400 630 400 650 {}
N 400 650 400 670 {}
N 400 730 400 770 {}
N 400 830 400 870 {}
N 400 930 400 1000 {}
N 300 1000 400 1000 {}
N 400 450 600 450 {}
N 600 450 720 450 {}
N 720 450 860 450 {}
N 400 650 600 650 {}
N 600 650 720 650 {}
N 720 650 860 650 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 200 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 300 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 400 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=R4 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 500 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R5 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 600 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=R6 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 700 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=R7 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 800 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=R8 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 900 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 480 0 0 {name=C1 model=cap_mim_m3_1 W=140 L=140 MF=1 spiceprefix=X}
C {capa.sym} 720 480 0 0 {name=Cw_hi value=5f}
C {lab_pin.sym} 600 510 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 720 510 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 680 0 0 {name=C2 model=cap_mim_m3_1 W=140 L=140 MF=1 spiceprefix=X}
C {capa.sym} 720 680 0 0 {name=Cw_lo value=5f}
C {lab_pin.sym} 600 710 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 720 710 0 0 {name=l15 lab=vss}
C {iopin.sym} 300 120 2 0 {name=p2 lab=vrefp}
C {iopin.sym} 300 1000 2 0 {name=p10 lab=vrefn}
C {opin.sym} 860 450 0 0 {name=p13 lab=tap_hi}
C {opin.sym} 860 650 0 0 {name=p16 lab=tap_lo}
C {iopin.sym} 300 1100 2 0 {name=p17 lab=vss}
T {unit of 6.9 kOhm, 14.5 uA, 16.5 uA when resistors are low} 440 180 0 0 0.2 0.2 {}
T {39 pF against 12.9 kOhm keeps a decision's kick under 1 mV} 560 480 0 0 0.2 0.2 {}
T {wire load estimate} 730 480 0 0 0.2 0.2 {}
