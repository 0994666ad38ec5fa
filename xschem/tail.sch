v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------------
tail.sch   PMOS tail mirror, gate filter, one-shot, band legs
--------------------------------------------------------------------------------} -400 -630 0 0 0.3 0.3 {}
T {An x8 NMOS pre-mirror (0.4 mA) drives the PMOS diode pg. The legs take their gates from
pg_filtered, which follows pg through 150 kOhm and 20 pF: the low-pass keeps the reference
chain's noise off the tail current. A one-shot shorts the resistor for about 130 ns after
each edge of en and band, with a boost leg for the first half.} -400 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -330 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -300 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -270 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 -210 0 0 {name=p5 lab=band}
C {devices/iopin.sym} -400 -150 0 0 {name=p7 lab=top}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=nbias}
C {devices/opin.sym} -400 -90 0 0 {name=p9 lab=ivb}
C {devices/opin.sym} -400 -60 0 0 {name=p10 lab=fs}
C {sky130_fd_pr/res_high_po.sym} -400 100 0 0 {name=RE W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 70 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} -400 130 0 0 {name=l2 lab=en_f}
C {devices/lab_pin.sym} -420 100 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 100 0 0 {name=CE model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 70 0 0 {name=l4 lab=en_f}
C {devices/lab_pin.sym} -300 130 0 0 {name=l5 lab=vss}
T {RE / CE: 100 kOhm and 0.2 pF, 20 ns on en before the en inverter. A fast en edge
kicks the inverter's output above vdd through its gate-drain capacitance before it
turns; the slow edge keeps enb within the rails. It delays the start by about 15 ns.} -400 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=MPI1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 270 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -180 330 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} -220 300 0 0 {name=l8 lab=en_f}
C {devices/lab_pin.sym} -180 300 0 0 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=MNI1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 370 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} -180 430 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -220 400 0 0 {name=l12 lab=en_f}
C {devices/lab_pin.sym} -180 400 0 0 {name=l13 lab=vss}
T {en inverter: small switch gates only} -300 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 600 0 0 {name=MPI2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 570 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -180 630 0 0 {name=l15 lab=bandb}
C {devices/lab_pin.sym} -220 600 0 0 {name=l16 lab=band}
C {devices/lab_pin.sym} -180 600 0 0 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 700 0 0 {name=MNI2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 670 0 0 {name=l18 lab=bandb}
C {devices/lab_pin.sym} -180 730 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} -220 700 0 0 {name=l20 lab=band}
C {devices/lab_pin.sym} -180 700 0 0 {name=l21 lab=vss}
T {band inverter} -300 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MND L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 270 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} 120 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 80 300 0 0 {name=l32 lab=iref}
C {devices/lab_pin.sym} 120 300 0 0 {name=l33 lab=vss}
T {NMOS diode: 50 uA, two 4 um fingers, L = 0.5 for matching;
the unit that the pre-mirror and the buffer sinks copy.} 0 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNE L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 0 {name=l34 lab=iref}
C {devices/lab_pin.sym} 320 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 280 300 0 0 {name=l36 lab=enb}
C {devices/lab_pin.sym} 320 300 0 0 {name=l37 lab=vss}
T {en = 0: grounds the diode and pre-mirror gates
(iref flows through it, tail off).} 260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MNP L=0.5 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 270 0 0 {name=l38 lab=pg}
C {devices/lab_pin.sym} 520 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 480 300 0 0 {name=l40 lab=iref}
C {devices/lab_pin.sym} 520 300 0 0 {name=l41 lab=vss}
T {Pre-mirror x8: 0.4 mA into the PMOS diode.} 460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MPD L=0.5 W=120 nf=12 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l43 lab=pg}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l44 lab=pg}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l45 lab=vdd}
T {PMOS diode: 0.4 mA, 12 fingers of 10 um, L = 0.5; 0.2 mA a unit of 6 fingers.} 440 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MPE L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l47 lab=pg}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l48 lab=en}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l49 lab=vdd}
T {en = 0: PMOS gates to vdd} 440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MNP2 L=0.5 W=160 nf=40 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 370 0 0 {name=l50 lab=pg_boost_n}
C {devices/lab_pin.sym} 720 430 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 680 400 0 0 {name=l52 lab=iref}
C {devices/lab_pin.sym} 720 400 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=MNX L=0.15 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 220 0 0 {name=l54 lab=pg}
C {devices/lab_pin.sym} 720 280 0 0 {name=l55 lab=pg_boost_n}
C {devices/lab_pin.sym} 680 250 0 0 {name=l56 lab=boost_en}
C {devices/lab_pin.sym} 720 250 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MNXH L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 220 0 0 {name=l901 lab=pg_boost_n}
C {devices/lab_pin.sym} 880 250 0 0 {name=l902 lab=enb}
C {devices/lab_pin.sym} 920 280 0 0 {name=l903 lab=vss}
C {devices/lab_pin.sym} 920 250 0 0 {name=l904 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MPXG1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l905 lab=boost_x}
C {devices/lab_pin.sym} 980 150 0 0 {name=l906 lab=boost_b}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l907 lab=vdd}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l908 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=MPXG2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l909 lab=boost_en}
C {devices/lab_pin.sym} 980 250 0 0 {name=l910 lab=enb}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l911 lab=boost_x}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l912 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=MNXG1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l913 lab=boost_en}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l914 lab=boost_b}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l915 lab=vss}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l916 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=MNXG2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l917 lab=boost_en}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l918 lab=enb}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l919 lab=vss}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l920 lab=vss}
T {MNX closes on boost_en = NOR(boost_b, enb), the boost only while en = 1;
MNXH holds pg_boost_n at vss while en = 0. With pg_boost_n at vdd while en was 0,
MNP2's drain rode 23 mV above a 1.98 V supply at enable.} 860 430 0 0 0.2 0.2 {}
T {Boost leg x20: 1.0 mA while boost is high, so the gate line (about 25 pF
with the legs' gates) slews in about 30 ns at enable. Switch in the drain,
so the leg keeps its Vgs.} 660 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MPD2 L=0.5 W=300 nf=30 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l63 lab=pg_boost_p}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l64 lab=pg}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 50 0 0 {name=MPX L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 20 0 0 {name=l66 lab=pg_boost_p}
C {devices/lab_pin.sym} 720 80 0 0 {name=l67 lab=pg}
C {devices/lab_pin.sym} 680 50 0 0 {name=l68 lab=boost_late_b}
C {devices/lab_pin.sym} 720 50 0 0 {name=l69 lab=vdd}
T {Boost diode: 300 um, 2.5 times MPD for 2.5 times its current, so pg keeps its voltage
while the boost leg runs (legs 3% high at tt, 6% at ss_cold). Switch in the drain.
MPX opens one gate delay after MNX: in the other order the boost leg pulled pg down
for that delay and kicked the legs' current up by 23% at ss_cold.} 640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -300 0 0 {name=RF W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l70 lab=pg}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l71 lab=pg_filtered}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l72 lab=vss}
T {RF: 150 kOhm; with CF and the legs' gates (about 5 pF) a pole near 40 kHz.} 1040 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=CF1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l73 lab=pg_filtered}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -100 0 0 {name=CF2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -130 0 0 {name=l75 lab=pg_filtered}
C {devices/lab_pin.sym} 1060 -70 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -100 0 0 {name=CF3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l77 lab=pg_filtered}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -100 0 0 {name=CF4 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -130 0 0 {name=l79 lab=pg_filtered}
C {devices/lab_pin.sym} 1180 -70 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -100 0 0 {name=CF5 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -130 0 0 {name=l81 lab=pg_filtered}
C {devices/lab_pin.sym} 1240 -70 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=CF6 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=l83 lab=pg_filtered}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -100 0 0 {name=CF7 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -130 0 0 {name=l85 lab=pg_filtered}
C {devices/lab_pin.sym} 1360 -70 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -100 0 0 {name=CF8 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l87 lab=pg_filtered}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -100 0 0 {name=CF9 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -130 0 0 {name=l89 lab=pg_filtered}
C {devices/lab_pin.sym} 1480 -70 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 -100 0 0 {name=CF10 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -130 0 0 {name=l91 lab=pg_filtered}
C {devices/lab_pin.sym} 1540 -70 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -100 0 0 {name=CF11 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -130 0 0 {name=l93 lab=pg_filtered}
C {devices/lab_pin.sym} 1600 -70 0 0 {name=l94 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -100 0 0 {name=CF12 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -130 0 0 {name=l95 lab=pg_filtered}
C {devices/lab_pin.sym} 1660 -70 0 0 {name=l96 lab=vdd}
T {CF: 12 MIMs of 29 um, 20.4 pF from the gate line to vdd, bottom plates on vdd
(the kit's MIM generator stops at 30 um). RF's own noise times the legs' gm (about 38 mS)
sets the size: 15 pF gave 0.128 nA/rtHz at 1 MHz at tt; 20 pF gives 0.103 and stays
under 0.15 at every corner.} 1000 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MNT L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l97 lab=pg}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l98 lab=pg_filtered}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l99 lab=shot}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MPT L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l101 lab=pg}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l102 lab=pg_filtered}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l103 lab=shot_b}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=MNW L=0.15 W=30 nf=3 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l105 lab=pg}
C {devices/lab_pin.sym} 1420 -470 0 0 {name=l106 lab=pg_filtered}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l107 lab=boost}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l108 lab=vss}
T {Shot switch across RF: the gate line settles onto pg while shot is high.
Small, so that its charge on opening moves the gate line by about 0.2 mV.
MNW: 30 um across RF while boost is high, so the boost current reaches the gate
line at enable (low band's tail at 90% 51 ns after en, not 86 ns, at tt);
it opens 65 ns before the shot switch, which absorbs its charge.
The gate line has no pull-up of its own: while en = 0 the switches are held closed
and MPE pulls both lines to vdd. A 4 um pull-up there leaked 20 nA at ff_hot,
3 mV across RF.} 1000 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MPA L=0.5 W=840 nf=84 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l110 lab=top}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l111 lab=pg_filtered}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l112 lab=vdd}
T {Leg A: 2.6 mA, low Vdsat for the ss, -40 C headroom
(vdd - top about 0.3 V); fingers set for 2.6 mA at tt
with top at 1.1 to 1.2 V (channel-length modulation).} 1740 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=MPB L=0.5 W=550 nf=55 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -130 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2220 -70 0 0 {name=l114 lab=drain_b}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l115 lab=pg_filtered}
C {devices/lab_pin.sym} 2220 -100 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MPBS L=0.15 W=300 nf=30 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l117 lab=drain_b}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l118 lab=top}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l119 lab=leg_b_gate}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 300 0 0 {name=MPG1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l122 lab=leg_b_gate}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l123 lab=band_late}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MPG2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l126 lab=leg_b_gate}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l127 lab=en_late}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 450 0 0 {name=MNG1 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 420 0 0 {name=l129 lab=leg_b_gate}
C {devices/lab_pin.sym} 2620 480 0 0 {name=l130 lab=leg_b_mid}
C {devices/lab_pin.sym} 2580 450 0 0 {name=l131 lab=band_late}
C {devices/lab_pin.sym} 2620 450 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 550 0 0 {name=MNG2 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 520 0 0 {name=l133 lab=leg_b_mid}
C {devices/lab_pin.sym} 2620 580 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 2580 550 0 0 {name=l135 lab=en_late}
C {devices/lab_pin.sym} 2620 550 0 0 {name=l136 lab=vss}
T {MPBS's gate: low while band_late and en_late are high. While en = 0 drain_b sits at
vdd, and after enable leg B joins top only once en_late has risen, after the gate line
has slewed: switched with band alone, MPBS (Vsg about top, 0.5 V, at enable) let the
legs' gate fall pull drain_b to -0.1 V, 2.09 V across leg B at ff_hot. At a band rise
leg B joins at once: held off until the boost ended, the high band ran on leg A for
about 65 ns and the swing fell to a tenth of its settled value.} 2560 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 900 0 0 {name=RDE W=0.35 L=67 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 870 0 0 {name=l951 lab=en_f}
C {devices/lab_pin.sym} 2300 930 0 0 {name=l952 lab=en_rc}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l953 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 900 0 0 {name=CDE model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l954 lab=en_rc}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l955 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 850 0 0 {name=MPEL1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 820 0 0 {name=l956 lab=vdd}
C {devices/lab_pin.sym} 2580 850 0 0 {name=l957 lab=en_rc}
C {devices/lab_pin.sym} 2620 880 0 0 {name=l958 lab=en_late_b}
C {devices/lab_pin.sym} 2620 850 0 0 {name=l959 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 950 0 0 {name=MNEL1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 920 0 0 {name=l960 lab=en_late_b}
C {devices/lab_pin.sym} 2580 950 0 0 {name=l961 lab=en_rc}
C {devices/lab_pin.sym} 2620 980 0 0 {name=l962 lab=vss}
C {devices/lab_pin.sym} 2620 950 0 0 {name=l963 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 850 0 0 {name=MPEL2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 820 0 0 {name=l964 lab=vdd}
C {devices/lab_pin.sym} 2780 850 0 0 {name=l965 lab=en_late_b}
C {devices/lab_pin.sym} 2820 880 0 0 {name=l966 lab=en_late}
C {devices/lab_pin.sym} 2820 850 0 0 {name=l967 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 950 0 0 {name=MNEL2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 920 0 0 {name=l968 lab=en_late}
C {devices/lab_pin.sym} 2780 950 0 0 {name=l969 lab=en_late_b}
C {devices/lab_pin.sym} 2820 980 0 0 {name=l970 lab=vss}
C {devices/lab_pin.sym} 2820 950 0 0 {name=l971 lab=vss}
T {en_late: en_f through 70 kOhm and a 0.85 pF MIM, about 60 ns, so leg B
joins after the enable boost has slewed the gate line.} 2300 1010 0 0 0.2 0.2 {}
T {Leg B: 1.7 mA when band = 1, same unit as leg A. Its gate stays on the gate line and
MPBS in its drain switches it, so no charge moves between the legs' gates at a band
change. MPBS 300 um: its drop leaves leg B's Vsd 0.14 V above its Vdsat at ss_cold, 1.62 V.
With MPBS off drain_b rises to vdd and leg B carries nothing.} 2140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -100 0 0 {name=MPV L=0.5 W=15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -130 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2620 -70 0 0 {name=l138 lab=ivb}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l139 lab=pg_filtered}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l140 lab=vdd}
T {ivb leg: 50 uA into the varactor's bias resistor, 15 um
(channel-length modulation at a 1.75 V drop). Off while en = 0.} 2540 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -100 0 0 {name=CT model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -130 0 0 {name=l141 lab=top}
C {devices/lab_pin.sym} 3000 -70 0 0 {name=l142 lab=vss}
T {CT: 4 pF MIM (44.6 um square) from top to vss, top plate on top. Without it the
gate-drain charge of legs A and B (1400 um of PMOS) pulled top to -0.28 V when en rose
(leg A |Vds| 2.08 V at 1.8 V, start-up bench); 4 pF divides that step by about ten and
charges to top's 1.2 V in about 2 ns. It also shunts the tail's noise at twice the
oscillation frequency.} 3040 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -500 0 0 {name=MPL L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -530 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 3020 -470 0 0 {name=l144 lab=top}
C {devices/lab_pin.sym} 2980 -500 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 3020 -500 0 0 {name=l146 lab=vdd}
T {MPL: a 20 um long PMOS, about 1.5 uA from vdd into top. With en = 0 it holds top
one threshold above ground instead of at 0 V, so the tail gates' fall at enable, which
couples down into top through the legs' gate-drain capacitance, cannot take top below
ground and stretch the legs' |Vds| past vdd.} 3040 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 650 0 0 {name=MPN L=0.5 W=30 nf=3 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 620 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 120 680 0 0 {name=l148 lab=nbias}
C {devices/lab_pin.sym} 80 650 0 0 {name=l149 lab=pg}
C {devices/lab_pin.sym} 120 650 0 0 {name=l150 lab=vdd}
T {nbias leg: 0.1 mA (3 fingers) into a second NMOS diode, so the buffer's
sink gates (about 2 pF) do not load the iref diode at en, and en = 0 also
turns the buffer off.} 160 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MNB L=0.5 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 770 0 0 {name=l151 lab=nbias}
C {devices/lab_pin.sym} 120 830 0 0 {name=l152 lab=vss}
C {devices/lab_pin.sym} 80 800 0 0 {name=l153 lab=nbias}
C {devices/lab_pin.sym} 120 800 0 0 {name=l154 lab=vss}
T {nbias diode: 4 fingers of the iref diode's unit at 0.1 mA, the same density:
the buffer sinks (32 fingers) copy it x8.} 160 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1300 0 0 {name=RDB W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1270 0 0 {name=l155 lab=bandb}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l156 lab=band_rc}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1300 0 0 {name=CDB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1270 0 0 {name=l158 lab=band_rc}
C {devices/lab_pin.sym} 500 1330 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1250 0 0 {name=MPDB1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 1220 0 0 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 720 1280 0 0 {name=l161 lab=band_late}
C {devices/lab_pin.sym} 680 1250 0 0 {name=l162 lab=band_rc}
C {devices/lab_pin.sym} 720 1250 0 0 {name=l163 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1350 0 0 {name=MNDB1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 1320 0 0 {name=l164 lab=band_late}
C {devices/lab_pin.sym} 720 1380 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 680 1350 0 0 {name=l166 lab=band_rc}
C {devices/lab_pin.sym} 720 1350 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1250 0 0 {name=MPDB2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1220 0 0 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l169 lab=band_late_b}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l170 lab=band_late}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l171 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1350 0 0 {name=MNDB2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1320 0 0 {name=l172 lab=band_late_b}
C {devices/lab_pin.sym} 920 1380 0 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 880 1350 0 0 {name=l174 lab=band_late}
C {devices/lab_pin.sym} 920 1350 0 0 {name=l175 lab=vss}
T {Edge delays: 50 kOhm and 0.2 pF, about 7 ns; an input and its late copy
differ for that long after each edge.} 400 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNBR1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l197 lab=timer}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l198 lab=edge_br}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l199 lab=band}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MNBR2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l201 lab=edge_br}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l203 lab=band_late_b}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1200 0 0 {name=MNBF1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 1170 0 0 {name=l205 lab=timer}
C {devices/lab_pin.sym} 1370 1230 0 0 {name=l206 lab=edge_bf}
C {devices/lab_pin.sym} 1330 1200 0 0 {name=l207 lab=bandb}
C {devices/lab_pin.sym} 1370 1200 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1300 0 0 {name=MNBF2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 1270 0 0 {name=l209 lab=edge_bf}
C {devices/lab_pin.sym} 1370 1330 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 1330 1300 0 0 {name=l211 lab=band_late}
C {devices/lab_pin.sym} 1370 1300 0 0 {name=l212 lab=vss}
T {Edge pulldowns: each pair conducts for the edge delay after a rise or a fall
and empties the timing capacitor in about 1 ns.} 1200 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1250 0 0 {name=MNR L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1220 0 0 {name=l229 lab=timer}
C {devices/lab_pin.sym} 1820 1280 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 1780 1250 0 0 {name=l231 lab=enb}
C {devices/lab_pin.sym} 1820 1250 0 0 {name=l232 lab=vss}
T {en = 0: timer held at ground, so
any en pulse gives a full shot.} 1760 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1150 0 0 {name=MPT1 L=0.5 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1120 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 2020 1180 0 0 {name=l234 lab=timer}
C {devices/lab_pin.sym} 1980 1150 0 0 {name=l235 lab=pg}
C {devices/lab_pin.sym} 2020 1150 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1280 0 0 {name=CTIME model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1250 0 0 {name=l237 lab=timer}
C {devices/lab_pin.sym} 2100 1310 0 0 {name=l238 lab=vss}
T {MPT1 / CTIME: boost timer, 1.5 um on pg, about 5 uA from iref into 0.5 pF.
A current timer tracks the inverter's supply-referred threshold: 110 to 152 ns
for the whole shot over the corners, where res_high_po timers spread 84 to 160 ns.} 1960 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1150 0 0 {name=MPO1 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 1120 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 2320 1180 0 0 {name=l240 lab=boost_slow}
C {devices/lab_pin.sym} 2280 1150 0 0 {name=l241 lab=timer}
C {devices/lab_pin.sym} 2320 1150 0 0 {name=l242 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1250 0 0 {name=MNO1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 1220 0 0 {name=l243 lab=boost_slow}
C {devices/lab_pin.sym} 2320 1280 0 0 {name=l244 lab=vss}
C {devices/lab_pin.sym} 2280 1250 0 0 {name=l245 lab=timer}
C {devices/lab_pin.sym} 2320 1250 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1150 0 0 {name=MPO2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 1120 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 2520 1180 0 0 {name=l248 lab=boost_b}
C {devices/lab_pin.sym} 2480 1150 0 0 {name=l249 lab=boost_slow}
C {devices/lab_pin.sym} 2520 1150 0 0 {name=l250 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1250 0 0 {name=MNO2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 1220 0 0 {name=l251 lab=boost_b}
C {devices/lab_pin.sym} 2520 1280 0 0 {name=l252 lab=vss}
C {devices/lab_pin.sym} 2480 1250 0 0 {name=l253 lab=boost_slow}
C {devices/lab_pin.sym} 2520 1250 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1150 0 0 {name=MPO3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 1120 0 0 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 2720 1180 0 0 {name=l256 lab=boost}
C {devices/lab_pin.sym} 2680 1150 0 0 {name=l257 lab=boost_b}
C {devices/lab_pin.sym} 2720 1150 0 0 {name=l258 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1250 0 0 {name=MNO3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 1220 0 0 {name=l259 lab=boost}
C {devices/lab_pin.sym} 2720 1280 0 0 {name=l260 lab=vss}
C {devices/lab_pin.sym} 2680 1250 0 0 {name=l261 lab=boost_b}
C {devices/lab_pin.sym} 2720 1250 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1150 0 0 {name=MPO4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 1120 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 2920 1180 0 0 {name=l264 lab=boost_late_b}
C {devices/lab_pin.sym} 2880 1150 0 0 {name=l265 lab=boost}
C {devices/lab_pin.sym} 2920 1150 0 0 {name=l266 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1250 0 0 {name=MNO4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 1220 0 0 {name=l267 lab=boost_late_b}
C {devices/lab_pin.sym} 2920 1280 0 0 {name=l268 lab=vss}
C {devices/lab_pin.sym} 2880 1250 0 0 {name=l269 lab=boost}
C {devices/lab_pin.sym} 2920 1250 0 0 {name=l270 lab=vss}
T {Boost: high while timer is below about half of vdd and while en = 0.
Small, long first inverter: timer ramps slowly through it.} 2300 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1650 0 0 {name=MNH L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1620 0 0 {name=l271 lab=timer_shot}
C {devices/lab_pin.sym} 1820 1680 0 0 {name=l272 lab=vss}
C {devices/lab_pin.sym} 1780 1650 0 0 {name=l273 lab=boost}
C {devices/lab_pin.sym} 1820 1650 0 0 {name=l274 lab=vss}
T {boost holds the shot timer at ground} 1760 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1550 0 0 {name=MPT2 L=0.5 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1520 0 0 {name=l275 lab=vdd}
C {devices/lab_pin.sym} 2020 1580 0 0 {name=l276 lab=timer_shot}
C {devices/lab_pin.sym} 1980 1550 0 0 {name=l277 lab=pg}
C {devices/lab_pin.sym} 2020 1550 0 0 {name=l278 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1680 0 0 {name=CSHOT model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1650 0 0 {name=l279 lab=timer_shot}
C {devices/lab_pin.sym} 2100 1710 0 0 {name=l280 lab=vss}
T {MPT2 / CSHOT: shot timer, about 65 ns after the boost ends} 1960 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1550 0 0 {name=MPS1 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 1520 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 2320 1580 0 0 {name=l282 lab=shot_slow}
C {devices/lab_pin.sym} 2280 1550 0 0 {name=l283 lab=timer_shot}
C {devices/lab_pin.sym} 2320 1550 0 0 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1650 0 0 {name=MNS1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 1620 0 0 {name=l285 lab=shot_slow}
C {devices/lab_pin.sym} 2320 1680 0 0 {name=l286 lab=vss}
C {devices/lab_pin.sym} 2280 1650 0 0 {name=l287 lab=timer_shot}
C {devices/lab_pin.sym} 2320 1650 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1550 0 0 {name=MPS2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 1520 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 2520 1580 0 0 {name=l290 lab=shot_b}
C {devices/lab_pin.sym} 2480 1550 0 0 {name=l291 lab=shot_slow}
C {devices/lab_pin.sym} 2520 1550 0 0 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1650 0 0 {name=MNS2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 1620 0 0 {name=l293 lab=shot_b}
C {devices/lab_pin.sym} 2520 1680 0 0 {name=l294 lab=vss}
C {devices/lab_pin.sym} 2480 1650 0 0 {name=l295 lab=shot_slow}
C {devices/lab_pin.sym} 2520 1650 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1550 0 0 {name=MPS3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 1520 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 2720 1580 0 0 {name=l298 lab=shot}
C {devices/lab_pin.sym} 2680 1550 0 0 {name=l299 lab=shot_b}
C {devices/lab_pin.sym} 2720 1550 0 0 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1650 0 0 {name=MNS3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 1620 0 0 {name=l301 lab=shot}
C {devices/lab_pin.sym} 2720 1680 0 0 {name=l302 lab=vss}
C {devices/lab_pin.sym} 2680 1650 0 0 {name=l303 lab=shot_b}
C {devices/lab_pin.sym} 2720 1650 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1550 0 0 {name=MPS4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 1520 0 0 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 2920 1580 0 0 {name=l306 lab=fs}
C {devices/lab_pin.sym} 2880 1550 0 0 {name=l307 lab=shot_b}
C {devices/lab_pin.sym} 2920 1550 0 0 {name=l308 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1650 0 0 {name=MNS4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 1620 0 0 {name=l309 lab=fs}
C {devices/lab_pin.sym} 2920 1680 0 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 2880 1650 0 0 {name=l311 lab=shot_b}
C {devices/lab_pin.sym} 2920 1650 0 0 {name=l312 lab=vss}
T {Shot: the boost stretched by the shot timer, so the boost leg stops about 65 ns
before the shot switch opens and the gate line settles back onto pg first.
fs has its own buffer, so the band switch's wiring does not load the switch drive.} 2300 1720 0 0 0.2 0.2 {}
