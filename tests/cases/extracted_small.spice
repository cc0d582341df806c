* a written extraction: two fingers of one device, one mirrored, a finger of another
* length, a small and a large coupling, a capacitor to ground and a MIM capacitor
.subckt core a b out vdd vss
X0 out g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.4 ps=2 w=2 l=0.5
X1 a g out vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1 as=0.2 ps=4 w=2 l=0.5
X2 out g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.4 ps=2 w=2 l=1
X3 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a b 5e-17
C1 a out 3e-16
C2 out vss 2e-15
C3 b out 2e-17
.ends core
