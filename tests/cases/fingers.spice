* Isstune netlist-merge test case
*--------------------------------------------------------------------------------
* fingers.spice   parallel fingers for isstune/netlist.py
*--------------------------------------------------------------------------------
* three fingers of one nfet (the second drawn the other way round), a shorted dummy,
* a second device on other nets, a capacitor and a resistor
.subckt pair a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=5 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X5 a vss sky130_fd_pr__res_high_po_0p35 l=19.1
C0 a b 1.5e-14
.ends pair
