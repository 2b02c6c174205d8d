* two-finger pair, one reversed finger, a dummy and a resistor
.subckt pair vdd vss a b g
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=1.16 ps=8.58 w=1 l=2
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.29 ps=2.58 w=1 l=2
X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=2
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=79.1 ps=695.08k w=1 l=2
X4 a b vss sky130_fd_pr__res_high_po_0p35 l=150
Cw0 a vss 1.2e-15
.ends pair
