v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------------
bandsw.sch   resonator band switch between the L2 halves
--------------------------------------------------------------------------------} -600 -670 0 0 0.3 0.3 {}
T {la - Cb - switch - Cb - lb between the inner ends of the two L2 halves: the switch sits at
L2's virtual ground, so its gate drive holds at any tank swing.} -600 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -380 0 0 {name=p1 lab=la}
C {devices/iopin.sym} -600 -350 0 0 {name=p2 lab=lb}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=band}
C {devices/ipin.sym} -600 -290 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -600 -260 0 0 {name=p5 lab=fs}
C {devices/iopin.sym} -600 -230 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -200 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1300 -700 0 0 {name=Cb1_1 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1300 -730 0 0 {name=lCb1_1t sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -1300 -670 0 0 {name=lCb1_1b sig_type=std_logic lab=sa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1240 -700 0 0 {name=Cb1_2 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1240 -730 0 0 {name=lCb1_2t sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -1240 -670 0 0 {name=lCb1_2b sig_type=std_logic lab=sa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1180 -700 0 0 {name=Cb1_3 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1180 -730 0 0 {name=lCb1_3t sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -1180 -670 0 0 {name=lCb1_3b sig_type=std_logic lab=sa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1120 -700 0 0 {name=Cb1_4 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1120 -730 0 0 {name=lCb1_4t sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -1120 -670 0 0 {name=lCb1_4b sig_type=std_logic lab=sa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1060 -700 0 0 {name=Cb1_5 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1060 -730 0 0 {name=lCb1_5t sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -1060 -670 0 0 {name=lCb1_5b sig_type=std_logic lab=sa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -700 0 0 {name=Cb1_6 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -730 0 0 {name=lCb1_6t sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -1000 -670 0 0 {name=lCb1_6b sig_type=std_logic lab=sa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -940 -700 0 0 {name=Cb1_7 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -940 -730 0 0 {name=lCb1_7t sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -940 -670 0 0 {name=lCb1_7b sig_type=std_logic lab=sa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 -700 0 0 {name=Cb1_8 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -880 -730 0 0 {name=lCb1_8t sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -880 -670 0 0 {name=lCb1_8b sig_type=std_logic lab=sa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 -700 0 0 {name=Cb1_9 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -820 -730 0 0 {name=lCb1_9t sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -820 -670 0 0 {name=lCb1_9b sig_type=std_logic lab=sa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 -700 0 0 {name=Cb1_10 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -760 -730 0 0 {name=lCb1_10t sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -760 -670 0 0 {name=lCb1_10b sig_type=std_logic lab=sa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -700 0 0 {name=Cb1_11 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -730 0 0 {name=lCb1_11t sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -700 -670 0 0 {name=lCb1_11b sig_type=std_logic lab=sa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 -700 0 0 {name=Cb1_12 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -640 -730 0 0 {name=lCb1_12t sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -640 -670 0 0 {name=lCb1_12b sig_type=std_logic lab=sa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -580 -700 0 0 {name=Cb1_13 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -580 -730 0 0 {name=lCb1_13t sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -580 -670 0 0 {name=lCb1_13b sig_type=std_logic lab=sa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -520 -700 0 0 {name=Cb1_14 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -520 -730 0 0 {name=lCb1_14t sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -520 -670 0 0 {name=lCb1_14b sig_type=std_logic lab=sa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -460 -700 0 0 {name=Cb1_15 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -460 -730 0 0 {name=lCb1_15t sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -460 -670 0 0 {name=lCb1_15b sig_type=std_logic lab=sa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -700 0 0 {name=Cb1_16 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -730 0 0 {name=lCb1_16t sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -400 -670 0 0 {name=lCb1_16b sig_type=std_logic lab=sa}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -700 0 0 {name=Cb2_1 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -730 0 0 {name=lCb2_1t sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} -300 -670 0 0 {name=lCb2_1b sig_type=std_logic lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -700 0 0 {name=Cb2_2 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 -730 0 0 {name=lCb2_2t sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} -240 -670 0 0 {name=lCb2_2b sig_type=std_logic lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -180 -700 0 0 {name=Cb2_3 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -180 -730 0 0 {name=lCb2_3t sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} -180 -670 0 0 {name=lCb2_3b sig_type=std_logic lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -700 0 0 {name=Cb2_4 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 -730 0 0 {name=lCb2_4t sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} -120 -670 0 0 {name=lCb2_4b sig_type=std_logic lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 -700 0 0 {name=Cb2_5 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -60 -730 0 0 {name=lCb2_5t sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} -60 -670 0 0 {name=lCb2_5b sig_type=std_logic lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -700 0 0 {name=Cb2_6 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -730 0 0 {name=lCb2_6t sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 0 -670 0 0 {name=lCb2_6b sig_type=std_logic lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -700 0 0 {name=Cb2_7 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -730 0 0 {name=lCb2_7t sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 60 -670 0 0 {name=lCb2_7b sig_type=std_logic lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -700 0 0 {name=Cb2_8 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -730 0 0 {name=lCb2_8t sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 120 -670 0 0 {name=lCb2_8b sig_type=std_logic lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -700 0 0 {name=Cb2_9 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 -730 0 0 {name=lCb2_9t sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 180 -670 0 0 {name=lCb2_9b sig_type=std_logic lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -700 0 0 {name=Cb2_10 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -730 0 0 {name=lCb2_10t sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 240 -670 0 0 {name=lCb2_10b sig_type=std_logic lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -700 0 0 {name=Cb2_11 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -730 0 0 {name=lCb2_11t sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 300 -670 0 0 {name=lCb2_11b sig_type=std_logic lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -700 0 0 {name=Cb2_12 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -730 0 0 {name=lCb2_12t sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 360 -670 0 0 {name=lCb2_12b sig_type=std_logic lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -700 0 0 {name=Cb2_13 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 0 {name=lCb2_13t sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 420 -670 0 0 {name=lCb2_13b sig_type=std_logic lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -700 0 0 {name=Cb2_14 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -730 0 0 {name=lCb2_14t sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 480 -670 0 0 {name=lCb2_14b sig_type=std_logic lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -700 0 0 {name=Cb2_15 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -730 0 0 {name=lCb2_15t sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 540 -670 0 0 {name=lCb2_15b sig_type=std_logic lab=sb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -700 0 0 {name=Cb2_16 model=cap_mim_m3_1 W=27.8 L=27.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -730 0 0 {name=lCb2_16t sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 600 -670 0 0 {name=lCb2_16b sig_type=std_logic lab=sb}
T {Cb 25 pF each, sixteen 27.8 um MIMs (one 111.65 um square; the kit's MIM stops at 30 um): DC blocks, so the switch is biased from here and not
from the tank; with L2 they resonate at 0.55 GHz, below the band. Top plates (c0) on la/lb,
bottom plates on the switch nodes, the quiet side in the high band.} 160 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=75 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=lm1d sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 180 0 0 0 {name=lm1g sig_type=std_logic lab=gsw}
C {devices/lab_pin.sym} 220 30 0 0 {name=lm1s sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 220 0 0 0 {name=lm1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 L=0.15 W=75 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 -30 0 0 {name=lm2d sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 300 0 0 0 {name=lm2g sig_type=std_logic lab=gsw}
C {devices/lab_pin.sym} 340 30 0 0 {name=lm2s sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 340 0 0 0 {name=lm2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=M3 L=0.15 W=75 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 -30 0 0 {name=lm3d sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 420 0 0 0 {name=lm3g sig_type=std_logic lab=gsw}
C {devices/lab_pin.sym} 460 30 0 0 {name=lm3s sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 460 0 0 0 {name=lm3b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M4 L=0.15 W=75 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -30 0 0 {name=lm4d sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 540 0 0 0 {name=lm4g sig_type=std_logic lab=gsw}
C {devices/lab_pin.sym} 580 30 0 0 {name=lm4s sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 580 0 0 0 {name=lm4b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M5 L=0.15 W=75 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 700 -30 0 0 {name=lm5d sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 660 0 0 0 {name=lm5g sig_type=std_logic lab=gsw}
C {devices/lab_pin.sym} 700 30 0 0 {name=lm5s sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 700 0 0 0 {name=lm5b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M6 L=0.15 W=75 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=lm6d sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 780 0 0 0 {name=lm6g sig_type=std_logic lab=gsw}
C {devices/lab_pin.sym} 820 30 0 0 {name=lm6s sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 820 0 0 0 {name=lm6b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=M7 L=0.15 W=75 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 -30 0 0 {name=lm7d sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 900 0 0 0 {name=lm7g sig_type=std_logic lab=gsw}
C {devices/lab_pin.sym} 940 30 0 0 {name=lm7s sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 940 0 0 0 {name=lm7b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M8 L=0.15 W=75 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=lm8d sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1020 0 0 0 {name=lm8g sig_type=std_logic lab=gsw}
C {devices/lab_pin.sym} 1060 30 0 0 {name=lm8s sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1060 0 0 0 {name=lm8b sig_type=std_logic lab=vss}
T {Switch: 8 x (W 75 / L 0.15, 8 fingers of 9.4 um) = 600 um. Ron about 2.0 Ohm at ss_hot
(1200 Ohm.um), 1.5 Ohm at tt: a balance between the high band's Q and the off-state C
(about 0.23 pF) that the off branch adds to the low band only and that cuts the band
overlap; 800 um met a 1.7 Ohm Ron budget but left 19 MHz of band overlap at tt. Repeated
instances rather than one: each carries its own well-tie network, as in the layout.} 180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MPD1 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 220 0 0 {name=l5 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 180 250 0 0 {name=l6 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 220 280 0 0 {name=l7 sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} 220 250 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 250 0 0 {name=MPD2 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 220 0 0 {name=l9 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 300 250 0 0 {name=l10 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 340 280 0 0 {name=l11 sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} 340 250 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Pull-downs: 20 um nfets (4 fingers), about 40 Ohm each, on when band = 1 or en = 0. Their
low resistance damps the series resonance of each L2 half with sa/sb's 0.5 pF to ground,
which sits near twice the high band's frequency. With the switch on they hold sa/sb at vlow in 1 ns,
so the tank's common-mode step at enable cannot lift them and starve the switch's Vgs. With en = 0 they also hold the off
switch's nodes at vlow, so that step lifts them towards mid-rail, not above it.} 400 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -250 0 0 {name=R1 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -280 0 0 {name=l13 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l14 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -250 0 0 {name=R2 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -280 0 0 {name=l16 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 800 -220 0 0 {name=l17 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=R3 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l19 sig_type=std_logic lab=bandb}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l20 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -200 0 0 {name=R4 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l22 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {Off-state bias: vm is a 20 k / 20 k divider from bandb, so vm = vdd/2 when band = 0 and
0 V when band = 1 (45 uA in the low band only); sa/sb reach it through 20 kOhm each.
Mid-rail keeps |Vgd| of the off switch under 1.98 V with a 0.5 V peak a side, and no
junction forward-biases. 20 kOhm is 100 x the switch node's reactance: little loss;
the bias settles in about 1 us (20 kOhm total x 50 pF).} 940 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 0 0 0 {name=l26 sig_type=std_logic lab=band}
C {devices/lab_pin.sym} -380 30 0 0 {name=l27 sig_type=std_logic lab=bandb}
C {devices/lab_pin.sym} -380 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 70 0 0 {name=l29 sig_type=std_logic lab=bandb}
C {devices/lab_pin.sym} -420 100 0 0 {name=l30 sig_type=std_logic lab=band}
C {devices/lab_pin.sym} -380 130 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 100 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -250 0 0 0 {name=MP2 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -230 -30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -270 0 0 0 {name=l34 sig_type=std_logic lab=bandb}
C {devices/lab_pin.sym} -230 30 0 0 {name=l35 sig_type=std_logic lab=gsw_d}
C {devices/lab_pin.sym} -230 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -250 100 0 0 {name=MN2 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -230 70 0 0 {name=l37 sig_type=std_logic lab=gsw_d}
C {devices/lab_pin.sym} -270 100 0 0 {name=l38 sig_type=std_logic lab=bandb}
C {devices/lab_pin.sym} -230 130 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -230 100 0 0 {name=l40 sig_type=std_logic lab=vss}
T {band -> bandb (2/1 um) -> gsw (8/4 um): drives the 600 um switch's 1.1 pF gate in a few ns;
gsw at vdd when band = 1, 0 V when band = 0.} -600 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 300 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 270 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 300 0 0 {name=l42 sig_type=std_logic lab=bandb}
C {devices/lab_pin.sym} -380 330 0 0 {name=l43 sig_type=std_logic lab=pdg_d}
C {devices/lab_pin.sym} -380 300 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -250 300 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -230 270 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -270 300 0 0 {name=l46 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -230 330 0 0 {name=l47 sig_type=std_logic lab=pdg_d}
C {devices/lab_pin.sym} -230 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 420 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 390 0 0 {name=l49 sig_type=std_logic lab=pdg_d}
C {devices/lab_pin.sym} -420 420 0 0 {name=l50 sig_type=std_logic lab=bandb}
C {devices/lab_pin.sym} -380 450 0 0 {name=l51 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} -380 420 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 520 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 490 0 0 {name=l53 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} -420 520 0 0 {name=l54 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -380 550 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 520 0 0 {name=l56 sig_type=std_logic lab=vss}
T {pdg = NAND(bandb, en) = band OR NOT en: the pull-downs' gate.} -600 580 0 0 0.2 0.2 {}
T {Wire loads come from the drawn layout's extraction: each Cb's met3 bottom plate and
the sa/sb buses load sa and sb to ground, and the strips that leave the switch for the
two buses couple sa to sb.} 1400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -900 700 0 0 {name=RL1 W=0.35 L=55.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 670 0 0 {name=l70a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -900 730 0 0 {name=l70b sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} -920 700 0 0 {name=l70c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -800 700 0 0 {name=RL2 W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 670 0 0 {name=l71a sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} -800 730 0 0 {name=l71b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -820 700 0 0 {name=l71c sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 700 0 0 {name=CL model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 670 0 0 {name=l72a sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} -700 730 0 0 {name=l72b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -600 700 0 0 {name=RG W=0.35 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 670 0 0 {name=l73a sig_type=std_logic lab=gsw_d}
C {devices/lab_pin.sym} -600 730 0 0 {name=l73b sig_type=std_logic lab=gsw}
C {devices/lab_pin.sym} -620 700 0 0 {name=l73c sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 700 0 0 {name=CG model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 670 0 0 {name=l74a sig_type=std_logic lab=gsw_d}
C {devices/lab_pin.sym} -500 730 0 0 {name=l74b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 700 0 0 {name=RP W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 670 0 0 {name=l75a sig_type=std_logic lab=pdg_d}
C {devices/lab_pin.sym} -400 730 0 0 {name=l75b sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} -420 700 0 0 {name=l75c sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 700 0 0 {name=CP model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 670 0 0 {name=l76a sig_type=std_logic lab=pdg_d}
C {devices/lab_pin.sym} -300 730 0 0 {name=l76b sig_type=std_logic lab=vss}
T {On-state level: the pull-downs return to vlow, 5% of vdd (0.1 V at 1.98 V), not to vss.
In the high band sa/sb carry the tank's second-harmonic common mode, which the
pull-downs damp; sitting 0.1 V up keeps the ripple's troughs above ground, so no
pull-down |Vgd| or switch |Vgs| passes vdd. RL1/RL2 55.3/2 um, CL 1.6 pF holds it.
Gate isolation: RG 10 k / CG 0.5 pF and RP 20 k / CP 0.3 pF keep the drivers' outputs
off the ripple that the switch and pull-down gates pick up from sa/sb, so no driver
output rises above vdd or falls below vss (10 k x 1.1 pF = 11 ns).} -900 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MPU1 L=0.15 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1070 0 0 {name=lmpu1s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1100 0 0 {name=lmpu1g sig_type=std_logic lab=pullb}
C {devices/lab_pin.sym} 220 1130 0 0 {name=lmpu1d sig_type=std_logic lab=upa}
C {devices/lab_pin.sym} 220 1100 0 0 {name=lmpu1b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RU1 W=0.69 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1170 0 0 {name=lru1t sig_type=std_logic lab=upa}
C {devices/lab_pin.sym} 200 1230 0 0 {name=lru1b sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 180 1200 0 0 {name=lru1w sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1300 0 0 {name=RD1 W=0.69 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1270 0 0 {name=lrd1t sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 200 1330 0 0 {name=lrd1b sig_type=std_logic lab=downa}
C {devices/lab_pin.sym} 180 1300 0 0 {name=lrd1w sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MND1 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1370 0 0 {name=lmnd1d sig_type=std_logic lab=downa}
C {devices/lab_pin.sym} 180 1400 0 0 {name=lmnd1g sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 220 1430 0 0 {name=lmnd1s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1400 0 0 {name=lmnd1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MPU2 L=0.15 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1070 0 0 {name=lmpu2s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1100 0 0 {name=lmpu2g sig_type=std_logic lab=pullb}
C {devices/lab_pin.sym} 420 1130 0 0 {name=lmpu2d sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 420 1100 0 0 {name=lmpu2b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RU2 W=0.69 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=lru2t sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 400 1230 0 0 {name=lru2b sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 380 1200 0 0 {name=lru2w sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1300 0 0 {name=RD2 W=0.69 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1270 0 0 {name=lrd2t sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 400 1330 0 0 {name=lrd2b sig_type=std_logic lab=downb}
C {devices/lab_pin.sym} 380 1300 0 0 {name=lrd2w sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MND2 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1370 0 0 {name=lmnd2d sig_type=std_logic lab=downb}
C {devices/lab_pin.sym} 380 1400 0 0 {name=lmnd2g sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 420 1430 0 0 {name=lmnd2s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1400 0 0 {name=lmnd2b sig_type=std_logic lab=vss}
T {Fast mid-rail pull, on only while fs = 1, band = 0 and en = 1: a divider a side,
RU 1.47 k (W 0.69 / L 1.5) from vdd and RD from vss, so sa/sb move from vlow to mid-rail
with 0.75 k x 25 pF = 19 ns, five times over within the shortest fs pulse (100 ns);
R1/R2 then hold them as before. 0.55 mA a side, for the pulse only.} 500 1080 0 0 0.2 0.2 {}
T {MPU 16 um (2 fingers) and MND 8 um: Ron about 0.1 k, a tenth of the legs, so the pfet's
larger and corner-dependent Ron leaves the pulled level within 10 mV of vm at every corner;
narrower pairs left up to 25 mV. The switches sit at the rails, but 1.5 k is no isolation at
1.3 GHz: with RU/RD and their wiring they add about 22 fF a side to sa/sb in the low band.
Off in the high band: gate at vdd and drain at vlow, as the pull-downs.} 500 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1100 0 0 {name=MN5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 1070 0 0 {name=lmn5d sig_type=std_logic lab=pullb}
C {devices/lab_pin.sym} -420 1100 0 0 {name=lmn5g sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} -380 1130 0 0 {name=lmn5s sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} -380 1100 0 0 {name=lmn5b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 1200 0 0 {name=MN6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 1170 0 0 {name=lmn6d sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} -420 1200 0 0 {name=lmn6g sig_type=std_logic lab=bandb}
C {devices/lab_pin.sym} -380 1230 0 0 {name=lmn6s sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} -380 1200 0 0 {name=lmn6b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 1300 0 0 {name=MN7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 1270 0 0 {name=lmn7d sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} -420 1300 0 0 {name=lmn7g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -380 1330 0 0 {name=lmn7s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 1300 0 0 {name=lmn7b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -250 1100 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -230 1070 0 0 {name=lmp5s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -270 1100 0 0 {name=lmp5g sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} -230 1130 0 0 {name=lmp5d sig_type=std_logic lab=pullb}
C {devices/lab_pin.sym} -230 1100 0 0 {name=lmp5b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -250 1200 0 0 {name=MP6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -230 1170 0 0 {name=lmp6s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -270 1200 0 0 {name=lmp6g sig_type=std_logic lab=bandb}
C {devices/lab_pin.sym} -230 1230 0 0 {name=lmp6d sig_type=std_logic lab=pullb}
C {devices/lab_pin.sym} -230 1200 0 0 {name=lmp6b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -250 1300 0 0 {name=MP7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -230 1270 0 0 {name=lmp7s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -270 1300 0 0 {name=lmp7g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -230 1330 0 0 {name=lmp7d sig_type=std_logic lab=pullb}
C {devices/lab_pin.sym} -230 1300 0 0 {name=lmp7b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 1100 0 0 {name=MP8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 1070 0 0 {name=lmp8s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 1100 0 0 {name=lmp8g sig_type=std_logic lab=pullb}
C {devices/lab_pin.sym} -80 1130 0 0 {name=lmp8d sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} -80 1100 0 0 {name=lmp8b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 1200 0 0 {name=MN8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 1170 0 0 {name=lmn8d sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} -120 1200 0 0 {name=lmn8g sig_type=std_logic lab=pullb}
C {devices/lab_pin.sym} -80 1230 0 0 {name=lmn8s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 1200 0 0 {name=lmn8b sig_type=std_logic lab=vss}
T {pullb = NAND(fs, bandb, en) drives the MPUs, pull = NOT pullb the MNDs: with band = 1
or en = 0 the mid pull is off and the pull-downs rule alone.} -600 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 1500 0 0 {name=CPB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 1470 0 0 {name=lcpbt sig_type=std_logic lab=pullb}
C {devices/lab_pin.sym} -100 1530 0 0 {name=lcpbb sig_type=std_logic lab=vss}
T {CPB: 0.22 pF MIM on pullb. The NAND's two 2 um pull-ups hold pullb at vdd, and at every en
edge MP7's gate-drain charge lifted it 30 mV over vdd (2.01 V at ff_cold, start-up bench).} -60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 1650 0 0 {name=CPL model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 1620 0 0 {name=lcplt sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} -100 1680 0 0 {name=lcplb sig_type=std_logic lab=vss}
T {CPL: 0.22 pF MIM on pull. In the low band the MNDs' drains follow sa and sb's swing through
RD, and their gate-drain charge took pull 3 mV below vss (1.983 V across MP8 at ff_hot, tune bench).} -60 1630 0 0 0.2 0.2 {}
