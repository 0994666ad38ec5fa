v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------------
varactor.sch   PMOS inversion-mode varactor pair
--------------------------------------------------------------------------------} -400 -710 0 0 0.3 0.3 {}
T {n-well at vw, vdd through a low-pass, so the device never accumulates: C rises
monotonically with vtune (more inversion). Source and drain at vtune; gates MIM-coupled
to the tank and biased near 0 V from vb (the ivb pin), which puts the C-V edge in the window.} -400 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=tn}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=vtune}
C {devices/iopin.sym} -400 -290 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p5 lab=vss}
C {devices/ipin.sym} -400 -230 0 0 {name=p6 lab=ivb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1_1 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=lC1_1t sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 0 -270 0 0 {name=lC1_1b sig_type=std_logic lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -300 0 0 {name=C1_2 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -330 0 0 {name=lC1_2t sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 80 -270 0 0 {name=lC1_2b sig_type=std_logic lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -300 0 0 {name=C1_3 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -330 0 0 {name=lC1_3t sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 160 -270 0 0 {name=lC1_3b sig_type=std_logic lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -300 0 0 {name=C1_4 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -330 0 0 {name=lC1_4t sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 240 -270 0 0 {name=lC1_4b sig_type=std_logic lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -300 0 0 {name=C1_5 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=lC1_5t sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 320 -270 0 0 {name=lC1_5b sig_type=std_logic lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=C1_6 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 0 {name=lC1_6t sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 400 -270 0 0 {name=lC1_6b sig_type=std_logic lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -300 0 0 {name=C1_7 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -330 0 0 {name=lC1_7t sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 480 -270 0 0 {name=lC1_7b sig_type=std_logic lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -300 0 0 {name=C1_8 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -330 0 0 {name=lC1_8t sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 560 -270 0 0 {name=lC1_8b sig_type=std_logic lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -300 0 0 {name=C1_9 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -330 0 0 {name=lC1_9t sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 640 -270 0 0 {name=lC1_9b sig_type=std_logic lab=tp}
T {Cc 10.5 pF, nine 24.07 um MIMs a side (one 72.5 um square, within 0.1%; the kit's
MIM stops at 30 um): >= 4 x the largest gate-node C (2.6 pF with overlaps and wiring
at vtune 1.5 V), so the pair keeps most of its range. Bottom plate (c1) on the tank
side, where its substrate C is a fixed load.} 40 -340 0 0 0.2 0.2 {}
T {Each side 5 x (W 132 / L 0.5, 12 fingers): 330 um2 of gate, about 0.5 to 2.6 pF
small-signal, 0.77 pF differential change after Cc: the tuning range that keeps adjacent
codes and the two bands overlapping. L 0.5 keeps the overlap share (the fixed part of C)
low. Five instances, not one: each carries its own well-tie network, and the pair keeps
Q > 75 at 1.9 GHz in depletion.} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.5 W=132 nf=12 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -100 0 0 {name=lM1g sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 -130 0 0 {name=lM1s sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 20 -70 0 0 {name=lM1d sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 20 -100 0 0 {name=lM1b sig_type=std_logic lab=vw}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M2 L=0.5 W=132 nf=12 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -100 0 0 {name=lM2g sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 120 -130 0 0 {name=lM2s sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 120 -70 0 0 {name=lM2d sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 120 -100 0 0 {name=lM2b sig_type=std_logic lab=vw}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3 L=0.5 W=132 nf=12 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -100 0 0 {name=lM3g sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 220 -130 0 0 {name=lM3s sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 220 -70 0 0 {name=lM3d sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 220 -100 0 0 {name=lM3b sig_type=std_logic lab=vw}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M4 L=0.5 W=132 nf=12 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -100 0 0 {name=lM4g sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 320 -130 0 0 {name=lM4s sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 -70 0 0 {name=lM4d sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 -100 0 0 {name=lM4b sig_type=std_logic lab=vw}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M5 L=0.5 W=132 nf=12 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -100 0 0 {name=lM5g sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 420 -130 0 0 {name=lM5s sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 420 -70 0 0 {name=lM5d sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 420 -100 0 0 {name=lM5b sig_type=std_logic lab=vw}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=C2_1 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 0 0 {name=lC2_1t sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 700 -270 0 0 {name=lC2_1b sig_type=std_logic lab=tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -300 0 0 {name=C2_2 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -330 0 0 {name=lC2_2t sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 780 -270 0 0 {name=lC2_2b sig_type=std_logic lab=tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -300 0 0 {name=C2_3 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -330 0 0 {name=lC2_3t sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 860 -270 0 0 {name=lC2_3b sig_type=std_logic lab=tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -300 0 0 {name=C2_4 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -330 0 0 {name=lC2_4t sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 940 -270 0 0 {name=lC2_4b sig_type=std_logic lab=tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -300 0 0 {name=C2_5 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=lC2_5t sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=lC2_5b sig_type=std_logic lab=tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -300 0 0 {name=C2_6 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=lC2_6t sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=lC2_6b sig_type=std_logic lab=tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -300 0 0 {name=C2_7 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -330 0 0 {name=lC2_7t sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1180 -270 0 0 {name=lC2_7b sig_type=std_logic lab=tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -300 0 0 {name=C2_8 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -330 0 0 {name=lC2_8t sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1260 -270 0 0 {name=lC2_8b sig_type=std_logic lab=tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -300 0 0 {name=C2_9 model=cap_mim_m3_1 W=24.07 L=24.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -330 0 0 {name=lC2_9t sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1340 -270 0 0 {name=lC2_9b sig_type=std_logic lab=tn}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M6 L=0.5 W=132 nf=12 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 -100 0 0 {name=lM6g sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 720 -130 0 0 {name=lM6s sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 720 -70 0 0 {name=lM6d sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 720 -100 0 0 {name=lM6b sig_type=std_logic lab=vw}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M7 L=0.5 W=132 nf=12 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -100 0 0 {name=lM7g sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 820 -130 0 0 {name=lM7s sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 820 -70 0 0 {name=lM7d sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 820 -100 0 0 {name=lM7b sig_type=std_logic lab=vw}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=M8 L=0.5 W=132 nf=12 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=lM8g sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=lM8s sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=lM8d sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=lM8b sig_type=std_logic lab=vw}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M9 L=0.5 W=132 nf=12 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=lM9g sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=lM9s sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=lM9d sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=lM9b sig_type=std_logic lab=vw}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=M10 L=0.5 W=132 nf=12 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=lM10g sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=lM10s sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=lM10d sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=lM10b sig_type=std_logic lab=vw}
T {Wire loads come from the drawn layout's extraction: each coupling array's bottom plate
(met3) to substrate, the gate buses and the tank bus.} 1860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 100 0 0 {name=R5 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 70 0 0 {name=lR5p sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -100 130 0 0 {name=lR5m sig_type=std_logic lab=ivb}
C {devices/lab_pin.sym} -120 100 0 0 {name=lR5b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -20 100 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -20 70 0 0 {name=lC3t sig_type=std_logic lab=ivb}
C {devices/lab_pin.sym} -20 130 0 0 {name=lC3b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 100 0 0 {name=R6 W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=lR6p sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 600 130 0 0 {name=lR6m sig_type=std_logic lab=ivb}
C {devices/lab_pin.sym} 580 100 0 0 {name=lR6b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 100 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 70 0 0 {name=lC4t sig_type=std_logic lab=ivb}
C {devices/lab_pin.sym} 680 130 0 0 {name=lC4b sig_type=std_logic lab=vss}
T {R5, R6 1.47 kOhm gate feeds (W 0.69 / L 2), straight to vb: 2.1 kOhm in all with R7.
Each gate draws about 2 uA at the swing's negative peaks, which leaves it about 5 mV below
vb with a time constant of about 30 ns; a large feed left an offset that followed the amplitude.
Smaller costs Q, as each reads about 1/R across its tank side at RF.} -380 170 0 0 0.2 0.2 {}
T {C3, C4 1.9 pF (30 um, the kit's largest MIM) on vb beside R5 and R6 return each
feed's RF current to vss there, not through the vb wiring.} 240 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -300 0 0 {name=R7 W=1.41 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=lR7p sig_type=std_logic lab=ivb}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=lR7m sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=lR7b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -300 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -330 0 0 {name=lC5t sig_type=std_logic lab=ivb}
C {devices/lab_pin.sym} 1580 -270 0 0 {name=lC5b sig_type=std_logic lab=vss}
T {vb = 50 uA x 600 Ohm = 30 mV (R7 W 1.41 / L 1.4). Low, because R7 sits in series
with both gate feeds and carries both gate currents. Not lower, because |Vgs| of the
pair at vtune 1.5 V with 0.65 V peak a side already reaches 1.97 V. C5 0.8 pF.} 1640 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -160 0 0 {name=R8 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -190 0 0 {name=lR8p sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=lR8m sig_type=std_logic lab=vw}
C {devices/lab_pin.sym} 1480 -160 0 0 {name=lR8b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -160 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -190 0 0 {name=lC6t sig_type=std_logic lab=vw}
C {devices/lab_pin.sym} 1580 -130 0 0 {name=lC6b sig_type=std_logic lab=vss}
T {R8 10 kOhm (W 0.35 / L 10) with C6 1.9 pF: the well draws about 1.2 uA under the
full swing, so it sits about 13 mV below vdd, with a 35 to 61 ns time constant.
The S/D junctions at vtune 1.5 V stay reverse-biased at 1.62 V.} 1640 -200 0 0 0.2 0.2 {}
