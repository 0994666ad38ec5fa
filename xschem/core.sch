v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------------
core.sch   complementary cross-coupled core of the tank
--------------------------------------------------------------------------------} -320 -470 0 0 0.3 0.3 {}
T {PMOS pair cross-coupled through MIM, gates held at 0 V through res_high_po, so top
(the tail's output) sits one PMOS Vsg above ground and the stack fits the 1.62 V supply
at ss, -40 C. gm is checked at a 5.0 mA test current; the tail gives 2.6 mA (low band)
and 4.3 mA (high band).} -320 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -160 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -300 -130 0 0 {name=p2 lab=tn}
C {devices/iopin.sym} -300 -100 0 0 {name=p3 lab=top}
C {devices/iopin.sym} -300 -70 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MP1 L=0.15 W=160 nf=32 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {160 um for low Vsg: the PMOS |Vgs| peaks at Vsg plus the swing a side, which
80 um took to 2.04 V at ss, -40 C and 1.98 V; it also lifts gmp for the core's gm budget.} 160 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 lab=top}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=gp1}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 lab=tp}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 lab=top}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.15 W=160 nf=32 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=top}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=gp2}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=tn}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=top}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MN1 L=0.15 W=160 nf=32 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2.5 mA a side near weak inversion: most of the core's gm.
160 um: 120 um left gmn + gmp at 32 mS at ss, 85 C against 37 mS.} 160 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 270 0 0 {name=l9 lab=tp}
C {devices/lab_pin.sym} 80 300 0 0 {name=l10 lab=tn}
C {devices/lab_pin.sym} 120 330 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 120 300 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2 L=0.15 W=160 nf=32 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 0 {name=l13 lab=tn}
C {devices/lab_pin.sym} 380 300 0 0 {name=l14 lab=tp}
C {devices/lab_pin.sym} 420 330 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 0 0 0 {name=CC1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
T {1.59 pF: couples tn to MP1's gate with little loss
(gate about 0.2 pF); bottom plate on the gate side.} -260 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l17 lab=tn}
C {devices/lab_pin.sym} -100 30 0 0 {name=l18 lab=gp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CC2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l19 lab=tp}
C {devices/lab_pin.sym} 600 30 0 0 {name=l20 lab=gp2}
C {sky130_fd_pr/res_high_po.sym} -100 150 0 0 {name=RB1 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
T {About 25 kOhm: holds the PMOS gate at 0 V,
loads the tank far less than its Rp.} -260 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 120 0 0 {name=l21 lab=gp1}
C {devices/lab_pin.sym} -100 180 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -120 150 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 150 0 0 {name=RB2 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 120 0 0 {name=l24 lab=gp2}
C {devices/lab_pin.sym} 600 180 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 580 150 0 0 {name=l26 lab=vss}
T {Bottom plates (met3, 28 x 28 um) to substrate
come from the drawn layout's extraction.} -360 250 0 0 0.2 0.2 {}
