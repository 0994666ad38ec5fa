v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------------
buffer.sch   source followers from the tank to the dividers
--------------------------------------------------------------------------------} -400 -670 0 0 0.3 0.3 {}
T {A replica stack (a one-finger copy of the follower over an NMOS diode, fed from vdd by a
resistor) sets the gate bias vgb about one follower Vgs above 0.75 V, so the outputs sit near
0.75 V; at 1.62 V, -40 C the stack runs out of supply, vgb rises toward vdd, and the outputs
fall to about 0.65 V.} -400 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -340 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -400 -310 0 0 {name=p2 lab=tn}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=nbias}
C {devices/opin.sym} -400 -250 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -400 -190 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=tp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=g1}
T {0.52 pF: about 15 times the follower's gate load,
so the tank sees about 40 fF a side; bottom plate on the gate side.} -300 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CC2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l3 lab=tn}
C {devices/lab_pin.sym} 600 30 0 0 {name=l4 lab=g2}
C {devices/capa.sym} -100 100 0 0 {name=Cbp1 value=12f}
C {devices/lab_pin.sym} -100 70 0 0 {name=l5 lab=g1}
C {devices/lab_pin.sym} -100 130 0 0 {name=l6 lab=vss}
T {Estimate until drawn: CC1 bottom plate (16 x 16 um) to substrate.} -360 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 100 0 0 {name=Cbp2 value=12f}
C {devices/lab_pin.sym} 500 70 0 0 {name=l7 lab=g2}
C {devices/lab_pin.sym} 500 130 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 100 0 0 {name=RG1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 70 0 0 {name=l9 lab=vgb}
C {devices/lab_pin.sym} 100 130 0 0 {name=l10 lab=g1}
C {devices/lab_pin.sym} 80 100 0 0 {name=l11 lab=vss}
T {About 20 kOhm: bias feed, settles in about 11 ns with CC1;
far above the tank Rp seen through CC1.} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 100 0 0 {name=RG2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 70 0 0 {name=l12 lab=vgb}
C {devices/lab_pin.sym} 700 130 0 0 {name=l13 lab=g2}
C {devices/lab_pin.sym} 680 100 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MF1 L=0.15 W=48 nf=12 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l16 lab=g1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 320 0 0 0 {name=l18 lab=vss}
T {Follower: 0.8 mA, 12 fingers of 4 um at L = 0.15 for gm
(about 10 mS) with little gate capacitance.} 260 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MF2 L=0.15 W=48 nf=12 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l20 lab=g2}
C {devices/lab_pin.sym} 920 30 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} 920 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MS1 L=0.5 W=128 nf=32 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 0 {name=l23 lab=outp}
C {devices/lab_pin.sym} 280 300 0 0 {name=l24 lab=nbias}
C {devices/lab_pin.sym} 320 330 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l26 lab=vss}
T {Sink: 0.8 mA, x8 the tail's nbias diode (4 fingers of 4 x 0.5 um at 0.1 mA);
Vdsat about 0.15 V; Vds stays >= 0.28 V at the negative peak (ss, -40 C).} 260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MS2 L=0.5 W=128 nf=32 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 0 {name=l27 lab=outn}
C {devices/lab_pin.sym} 880 300 0 0 {name=l28 lab=nbias}
C {devices/lab_pin.sym} 920 330 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 920 300 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -100 500 0 0 {name=RB W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 470 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -100 530 0 0 {name=l32 lab=vgb}
C {devices/lab_pin.sym} -120 500 0 0 {name=l33 lab=vss}
T {About 7 kOhm: feeds the replica stack a few tens of uA at 1.8 V
(none left at 1.62 V, -40 C: vgb then sits near vdd).} -360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MR L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 470 0 0 {name=l34 lab=vgb}
C {devices/lab_pin.sym} 80 500 0 0 {name=l35 lab=vgb}
C {devices/lab_pin.sym} 120 530 0 0 {name=l36 lab=vsr}
C {devices/lab_pin.sym} 120 500 0 0 {name=l37 lab=vss}
T {Replica: one follower finger, diode-connected, with its source
at the output level, so vgb tracks the follower's Vgs with body effect.} 160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MRD L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 670 0 0 {name=l38 lab=vsr}
C {devices/lab_pin.sym} 80 700 0 0 {name=l39 lab=vsr}
C {devices/lab_pin.sym} 120 730 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 120 700 0 0 {name=l41 lab=vss}
T {sets the output level vsr, about 0.75 V at tt} 160 760 0 0 0.2 0.2 {}
