v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------------
tail.sch   PMOS tail mirror, enable and band legs
--------------------------------------------------------------------------------} -400 -630 0 0 0.3 0.3 {}
T {An x8 NMOS pre-mirror (0.4 mA) drives the PMOS diode, so the PMOS gates slew fast after en.
Leg B has its own gate switch, so leg A's gate sees no static change when the band changes.} -400 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=band}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=top}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=nbias}
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=MPI1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 100 0 0 {name=l2 lab=en_f}
C {devices/lab_pin.sym} -180 130 0 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} -180 100 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=MNI1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 170 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} -220 200 0 0 {name=l6 lab=en_f}
C {devices/lab_pin.sym} -180 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -180 200 0 0 {name=l8 lab=vss}
T {en inverter: small switch gates only} -300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 400 0 0 {name=MPI2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 370 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -220 400 0 0 {name=l10 lab=band}
C {devices/lab_pin.sym} -180 430 0 0 {name=l11 lab=bandb}
C {devices/lab_pin.sym} -180 400 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 500 0 0 {name=MNI2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 470 0 0 {name=l13 lab=bandb}
C {devices/lab_pin.sym} -220 500 0 0 {name=l14 lab=band}
C {devices/lab_pin.sym} -180 530 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -180 500 0 0 {name=l16 lab=vss}
T {band inverter} -300 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MND L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 270 0 0 {name=l17 lab=iref}
C {devices/lab_pin.sym} 80 300 0 0 {name=l18 lab=iref}
C {devices/lab_pin.sym} 120 330 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 300 0 0 {name=l20 lab=vss}
T {NMOS diode: 50 uA, two 4 um fingers, L = 0.5 for matching;
the unit that the pre-mirror and the buffer sinks copy.} 0 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNE L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 0 {name=l21 lab=iref}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 320 330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l24 lab=vss}
T {en = 0: grounds the diode and pre-mirror gates
(iref flows through it, tail off).} 260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MNP L=0.5 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 270 0 0 {name=l25 lab=pg}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 520 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 300 0 0 {name=l28 lab=vss}
T {Pre-mirror x8: 0.4 mA into the PMOS diode,
slews the PMOS gates in about 15 ns.} 460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MPD L=0.5 W=120 nf=12 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l33 lab=pg}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l34 lab=pg}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l35 lab=vdd}
T {PMOS diode: 0.4 mA, 12 fingers of 10 um, L = 0.5; 0.2 mA a unit of 6 fingers.} 440 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPA L=0.5 W=840 nf=84 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l37 lab=pg}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l38 lab=top}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l39 lab=vdd}
T {Leg A: 2.6 mA, low Vdsat for the ss, -40 C headroom
(vdd - top about 0.3 V); fingers set for 2.6 mA at tt
with top at 1.1 to 1.2 V (channel-length modulation).} 740 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPB L=0.5 W=550 nf=55 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l41 lab=pgb}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l42 lab=top}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l43 lab=vdd}
T {Leg B: 1.7 mA when band = 1, same unit as leg A: with 2.4 mA the high band
swung 1.39 V at code 0 (tt) and the core PMOS |Vgs| reached 2.08 V; 2.0 mA gave 2.01 V.} 1140 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MPE L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l46 lab=pg}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l47 lab=vdd}
T {en = 0: PMOS gates to vdd} 440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=MTN L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l48 lab=pgb}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l49 lab=band}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l50 lab=pg}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MTP L=0.15 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l52 lab=pg}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l53 lab=bandb}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l54 lab=pgb}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l55 lab=vdd}
T {Leg B's gate switch: a transmission gate to the
PMOS gate line, wide so leg B follows en in a few ns.} 1060 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MPU L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l57 lab=band}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l58 lab=pgb}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l59 lab=vdd}
T {band = 0: leg B's gate to vdd (off). 8 um, so leg B's 550 um gate, which picks up
the top node's ripple, cannot lift pgb above vdd.} 1340 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 650 0 0 {name=MPN L=0.5 W=30 nf=3 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 620 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 80 650 0 0 {name=l102 lab=pg}
C {devices/lab_pin.sym} 120 680 0 0 {name=l103 lab=nbias}
C {devices/lab_pin.sym} 120 650 0 0 {name=l104 lab=vdd}
T {nbias leg: 0.1 mA (3 fingers) into a second NMOS diode, so the buffer's
sink gates (about 2 pF) do not load the iref diode at en, and en = 0 also
turns the buffer off.} 160 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MNB L=0.5 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 770 0 0 {name=l105 lab=nbias}
C {devices/lab_pin.sym} 80 800 0 0 {name=l106 lab=nbias}
C {devices/lab_pin.sym} 120 830 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 120 800 0 0 {name=l108 lab=vss}
T {nbias diode: 4 fingers of the iref diode's unit at 0.1 mA, the same density:
the buffer sinks (32 fingers) copy it x8.} 160 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -50 0 0 {name=CT model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -80 0 0 {name=l90 lab=top}
C {devices/lab_pin.sym} 1500 -20 0 0 {name=l91 lab=vss}
T {CT: 4 pF MIM (44.6 um square) from top to vss, top plate on top. Without it the
gate-drain charge of legs A and B (1400 um of PMOS) pulled top to -0.28 V when en rose
(leg A |Vds| 2.08 V at 1.8 V, start-up bench); 4 pF divides that step by about ten and
charges to top's 1.2 V in about 2 ns. It also shunts the tail's noise at twice the
oscillation frequency.} 1540 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=CB model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=l141 lab=pgb}
T {CB: 4 pF MIM from vdd to pgb. With leg B off, its 550 um gate couples the top
node's ripple into pgb, and through MTN's gate into the band pin; CB holds pgb
at vdd. In the high band it adds 4 pF to the mirror gate's 6 pF.} 1540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 -100 0 0 {name=RE W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -130 0 0 {name=l142 lab=en}
C {devices/lab_pin.sym} -400 -70 0 0 {name=l143 lab=en_f}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -100 0 0 {name=CE model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l145 lab=en_f}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l146 lab=vss}
T {RE / CE: 100 kOhm and 0.2 pF, 20 ns on en before the en inverter. A fast en edge
kicks the inverter's output above vdd through its gate-drain capacitance before it
turns; the slow edge keeps enb within the rails. It delays the start by about 15 ns.} -400 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=MPL L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 1520 -470 0 0 {name=l149 lab=top}
C {devices/lab_pin.sym} 1520 -500 0 0 {name=l150 lab=vdd}
T {MPL: a 20 um long PMOS, about 1.5 uA from vdd into top. With en = 0 it holds top
one threshold above ground instead of at 0 V, so the tail gates' fall at enable, which
couples down into top through the legs' gate-drain capacitance, cannot take top below
ground and stretch the legs' |Vds| past vdd.} 1540 -600 0 0 0.2 0.2 {}
