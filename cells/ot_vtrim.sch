v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VREF replica's share of the trim current: half a unit for every unit on either side} -300 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -300 -240 0 0 {name=p4 lab=EN_N[5:0]}
C {devices/ipin.sym} -300 -220 0 0 {name=p5 lab=EN_R[5:0]}
T {At a code's null the load diode carries (I_T + |c| I_u)/2 on either side, so the replica sinks |c| I_u/2 more to keep VREF at DR} 0 -260 0 0 0.2 0.2 {}
T {Legs mirror VBN as ot_trim's units do. Only one side is ever enabled, so the two switches of a leg make a wired OR} 0 -235 0 0 0.2 0.2 {}
T {A single W=0.5 L=20 carries about 2.1 units (a unit is two in series, and the stack loses to body effect), four in series 0.48.} 0 -210 0 0 0.2 0.2 {}
T {Legs 4 and 5 take a two-device stack in place of a single, so code 63 sinks 31.8 units' worth against 31.5} 0 -190 0 0 0.2 0.2 {}
T {no cascode: L=20 devices copy within about 2 % over the VREF range, well inside the 10 mV budget} 0 -170 0 0 0.2 0.2 {}
T {leg 0, 1 half units} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MSN0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=OUT}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=EN_N[0]}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=leg0_s}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=MSR0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l6 lab=EN_R[0]}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 lab=leg0_s}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l8 lab=VSS}
T {switch pair, W=1 L=0.5 as in ot_trim} 60 -100 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MU0_0_0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l9 lab=leg0_s}
C {devices/lab_pin.sym} -20 80 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 20 110 0 1 {name=l11 lab=leg0_s0_1}
C {devices/lab_pin.sym} 20 80 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MU0_0_1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=leg0_s0_1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=leg0_s0_2}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MU0_0_2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l17 lab=leg0_s0_2}
C {devices/lab_pin.sym} -20 320 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 20 350 0 1 {name=l19 lab=leg0_s0_3}
C {devices/lab_pin.sym} 20 320 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MU0_0_3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l21 lab=leg0_s0_3}
C {devices/lab_pin.sym} -20 440 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 20 470 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l24 lab=VSS}
T {leg 1, 2 half units} 500 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MSN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l26 lab=EN_N[1]}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l27 lab=leg1_s}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=MSR1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l30 lab=EN_R[1]}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l31 lab=leg1_s}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=MU1_0_0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 50 0 1 {name=l33 lab=leg1_s}
C {devices/lab_pin.sym} 480 80 0 0 {name=l34 lab=VBN}
C {devices/lab_pin.sym} 520 110 0 1 {name=l35 lab=leg1_s0_1}
C {devices/lab_pin.sym} 520 80 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MU1_0_1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l37 lab=leg1_s0_1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l38 lab=VBN}
C {devices/lab_pin.sym} 520 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 520 200 0 1 {name=l40 lab=VSS}
T {leg 2, 4 half units} 1000 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=MSN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l42 lab=EN_N[2]}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l43 lab=leg2_s}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=MSR2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l46 lab=EN_R[2]}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l47 lab=leg2_s}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=MU2_0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l49 lab=leg2_s}
C {devices/lab_pin.sym} 980 80 0 0 {name=l50 lab=VBN}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l52 lab=VSS}
T {leg 3, 8 half units} 1500 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -60 0 0 {name=MSN3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l54 lab=EN_N[3]}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l55 lab=leg3_s}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -60 0 0 {name=MSR3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -90 0 1 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l58 lab=EN_R[3]}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l59 lab=leg3_s}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 80 0 0 {name=MU3_0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l61 lab=leg3_s}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l62 lab=VBN}
C {devices/lab_pin.sym} 1520 110 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1620 80 0 0 {name=MU3_1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 50 0 1 {name=l65 lab=leg3_s}
C {devices/lab_pin.sym} 1600 80 0 0 {name=l66 lab=VBN}
C {devices/lab_pin.sym} 1640 110 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1640 80 0 1 {name=l68 lab=VSS}
T {leg 4, 16 half units} 2000 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -60 0 0 {name=MSN4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=l69 lab=OUT}
C {devices/lab_pin.sym} 1980 -60 0 0 {name=l70 lab=EN_N[4]}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l71 lab=leg4_s}
C {devices/lab_pin.sym} 2020 -60 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -60 0 0 {name=MSR4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -90 0 1 {name=l73 lab=OUT}
C {devices/lab_pin.sym} 2180 -60 0 0 {name=l74 lab=EN_R[4]}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l75 lab=leg4_s}
C {devices/lab_pin.sym} 2220 -60 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 80 0 0 {name=MU4_0_0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l77 lab=leg4_s}
C {devices/lab_pin.sym} 1980 80 0 0 {name=l78 lab=VBN}
C {devices/lab_pin.sym} 2020 110 0 1 {name=l79 lab=leg4_s0_1}
C {devices/lab_pin.sym} 2020 80 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MU4_0_1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l81 lab=leg4_s0_1}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l82 lab=VBN}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 80 0 0 {name=MU4_1_0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 50 0 1 {name=l85 lab=leg4_s}
C {devices/lab_pin.sym} 2100 80 0 0 {name=l86 lab=VBN}
C {devices/lab_pin.sym} 2140 110 0 1 {name=l87 lab=leg4_s1_1}
C {devices/lab_pin.sym} 2140 80 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 200 0 0 {name=MU4_1_1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 170 0 1 {name=l89 lab=leg4_s1_1}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l90 lab=VBN}
C {devices/lab_pin.sym} 2140 230 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2140 200 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 80 0 0 {name=MU4_2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 50 0 1 {name=l93 lab=leg4_s}
C {devices/lab_pin.sym} 2220 80 0 0 {name=l94 lab=VBN}
C {devices/lab_pin.sym} 2260 110 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2260 80 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2360 80 0 0 {name=MU4_3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 50 0 1 {name=l97 lab=leg4_s}
C {devices/lab_pin.sym} 2340 80 0 0 {name=l98 lab=VBN}
C {devices/lab_pin.sym} 2380 110 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 2380 80 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2480 80 0 0 {name=MU4_4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 50 0 1 {name=l101 lab=leg4_s}
C {devices/lab_pin.sym} 2460 80 0 0 {name=l102 lab=VBN}
C {devices/lab_pin.sym} 2500 110 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2500 80 0 1 {name=l104 lab=VSS}
T {leg 5, 32 half units} 2500 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -60 0 0 {name=MSN5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -90 0 1 {name=l105 lab=OUT}
C {devices/lab_pin.sym} 2480 -60 0 0 {name=l106 lab=EN_N[5]}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l107 lab=leg5_s}
C {devices/lab_pin.sym} 2520 -60 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -60 0 0 {name=MSR5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -90 0 1 {name=l109 lab=OUT}
C {devices/lab_pin.sym} 2680 -60 0 0 {name=l110 lab=EN_R[5]}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l111 lab=leg5_s}
C {devices/lab_pin.sym} 2720 -60 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 80 0 0 {name=MU5_0_0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 50 0 1 {name=l113 lab=leg5_s}
C {devices/lab_pin.sym} 2480 80 0 0 {name=l114 lab=VBN}
C {devices/lab_pin.sym} 2520 110 0 1 {name=l115 lab=leg5_s0_1}
C {devices/lab_pin.sym} 2520 80 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=MU5_0_1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l117 lab=leg5_s0_1}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l118 lab=VBN}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2620 80 0 0 {name=MU5_1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 50 0 1 {name=l121 lab=leg5_s}
C {devices/lab_pin.sym} 2600 80 0 0 {name=l122 lab=VBN}
C {devices/lab_pin.sym} 2640 110 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2640 80 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2740 80 0 0 {name=MU5_2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 50 0 1 {name=l125 lab=leg5_s}
C {devices/lab_pin.sym} 2720 80 0 0 {name=l126 lab=VBN}
C {devices/lab_pin.sym} 2760 110 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2760 80 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2860 80 0 0 {name=MU5_3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 50 0 1 {name=l129 lab=leg5_s}
C {devices/lab_pin.sym} 2840 80 0 0 {name=l130 lab=VBN}
C {devices/lab_pin.sym} 2880 110 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2880 80 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 80 0 0 {name=MU5_4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 50 0 1 {name=l133 lab=leg5_s}
C {devices/lab_pin.sym} 2960 80 0 0 {name=l134 lab=VBN}
C {devices/lab_pin.sym} 3000 110 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 3000 80 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 80 0 0 {name=MU5_5 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 50 0 1 {name=l137 lab=leg5_s}
C {devices/lab_pin.sym} 3080 80 0 0 {name=l138 lab=VBN}
C {devices/lab_pin.sym} 3120 110 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 3120 80 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3220 80 0 0 {name=MU5_6 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3240 50 0 1 {name=l141 lab=leg5_s}
C {devices/lab_pin.sym} 3200 80 0 0 {name=l142 lab=VBN}
C {devices/lab_pin.sym} 3240 110 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 3240 80 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3340 80 0 0 {name=MU5_7 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3360 50 0 1 {name=l145 lab=leg5_s}
C {devices/lab_pin.sym} 3320 80 0 0 {name=l146 lab=VBN}
C {devices/lab_pin.sym} 3360 110 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 3360 80 0 1 {name=l148 lab=VSS}
T {antenna diodes, the kit's smallest pw2nd (0.45 x 0.45 um): every EN pin is a gate input that the chip router reaches over long metal} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} -100 -60 0 0 {name=DAN0 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=""}
C {devices/lab_pin.sym} -100 -90 0 1 {name=laN0c lab=EN_N[0]}
C {devices/lab_pin.sym} -100 -30 0 1 {name=laN0a lab=VSS}
C {sky130_fd_pr/diode.sym} 100 -60 0 0 {name=DAR0 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=""}
C {devices/lab_pin.sym} 100 -90 0 1 {name=laR0c lab=EN_R[0]}
C {devices/lab_pin.sym} 100 -30 0 1 {name=laR0a lab=VSS}
C {sky130_fd_pr/diode.sym} 400 -60 0 0 {name=DAN1 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=""}
C {devices/lab_pin.sym} 400 -90 0 1 {name=laN1c lab=EN_N[1]}
C {devices/lab_pin.sym} 400 -30 0 1 {name=laN1a lab=VSS}
C {sky130_fd_pr/diode.sym} 600 -60 0 0 {name=DAR1 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=""}
C {devices/lab_pin.sym} 600 -90 0 1 {name=laR1c lab=EN_R[1]}
C {devices/lab_pin.sym} 600 -30 0 1 {name=laR1a lab=VSS}
C {sky130_fd_pr/diode.sym} 900 -60 0 0 {name=DAN2 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=""}
C {devices/lab_pin.sym} 900 -90 0 1 {name=laN2c lab=EN_N[2]}
C {devices/lab_pin.sym} 900 -30 0 1 {name=laN2a lab=VSS}
C {sky130_fd_pr/diode.sym} 1100 -60 0 0 {name=DAR2 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=""}
C {devices/lab_pin.sym} 1100 -90 0 1 {name=laR2c lab=EN_R[2]}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=laR2a lab=VSS}
C {sky130_fd_pr/diode.sym} 1400 -60 0 0 {name=DAN3 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=""}
C {devices/lab_pin.sym} 1400 -90 0 1 {name=laN3c lab=EN_N[3]}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=laN3a lab=VSS}
C {sky130_fd_pr/diode.sym} 1600 -60 0 0 {name=DAR3 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=""}
C {devices/lab_pin.sym} 1600 -90 0 1 {name=laR3c lab=EN_R[3]}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=laR3a lab=VSS}
C {sky130_fd_pr/diode.sym} 1900 -60 0 0 {name=DAN4 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=""}
C {devices/lab_pin.sym} 1900 -90 0 1 {name=laN4c lab=EN_N[4]}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=laN4a lab=VSS}
C {sky130_fd_pr/diode.sym} 2100 -60 0 0 {name=DAR4 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=""}
C {devices/lab_pin.sym} 2100 -90 0 1 {name=laR4c lab=EN_R[4]}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=laR4a lab=VSS}
C {sky130_fd_pr/diode.sym} 2400 -60 0 0 {name=DAN5 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=""}
C {devices/lab_pin.sym} 2400 -90 0 1 {name=laN5c lab=EN_N[5]}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=laN5a lab=VSS}
C {sky130_fd_pr/diode.sym} 2600 -60 0 0 {name=DAR5 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=""}
C {devices/lab_pin.sym} 2600 -90 0 1 {name=laR5c lab=EN_R[5]}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=laR5a lab=VSS}
