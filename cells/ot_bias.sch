v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Orthem bias: main mirror from IREF, trim reference and cascode bias} -300 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -560 0 0 {name=p3 lab=IREF}
C {devices/iopin.sym} -300 -540 0 0 {name=p4 lab=ITAIL}
C {devices/iopin.sym} -300 -520 0 0 {name=p5 lab=IB_TIA1}
C {devices/iopin.sym} -300 -500 0 0 {name=p6 lab=IB_TIA2}
C {devices/iopin.sym} -300 -480 0 0 {name=p7 lab=IB_CMPH}
C {devices/iopin.sym} -300 -460 0 0 {name=p8 lab=IB_CMPL}
C {devices/iopin.sym} -300 -440 0 0 {name=p9 lab=IB_W}
C {devices/opin.sym} -300 -420 0 0 {name=p10 lab=VBN}
C {devices/opin.sym} -300 -400 0 0 {name=p11 lab=VCN}
C {devices/opin.sym} -300 -380 0 0 {name=p12 lab=BIAS_OK}
T {main reference, 33 fingers W=1 L=4 at 5u} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M1 L=1 W=33 nf=33 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l12 lab=IREF}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l13 lab=VCN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l14 lab=ref_c}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l15 lab=VSS}
T {cascode, one W=1 L=1 finger per mirror finger} 80 -80 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 L=4 W=33 nf=33 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l16 lab=ref_c}
C {devices/lab_pin.sym} -20 60 0 0 {name=l17 lab=IREF}
C {devices/lab_pin.sym} 20 90 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l19 lab=VSS}
T {33 fingers: 5u/33 per finger, moderate inversion for low VDSAT} 80 40 0 0 0.16 0.16 {}
T {ITAIL 10u, cascoded} 500 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=M3 L=1 W=66 nf=66 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l20 lab=ITAIL}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l21 lab=VCN}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l22 lab=tail_c}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l23 lab=VSS}
T {2x reference cascode} 580 -80 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M4 L=4 W=66 nf=66 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l24 lab=tail_c}
C {devices/lab_pin.sym} 480 60 0 0 {name=l25 lab=IREF}
C {devices/lab_pin.sym} 520 90 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 520 60 0 1 {name=l27 lab=VSS}
T {66 fingers = 2x reference} 580 40 0 0 0.16 0.16 {}
T {TIA and comparator tails} 1000 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=M5 L=4 W=64 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l28 lab=IB_TIA1}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l29 lab=IREF}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l31 lab=VSS}
T {64 fingers, 10u at 0.6V} 1080 -80 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=M6 L=4 W=13 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l32 lab=IB_CMPH}
C {devices/lab_pin.sym} 980 60 0 0 {name=l33 lab=IREF}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l35 lab=VSS}
T {13 fingers, 1.97u} 1080 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 180 0 0 {name=M7 L=4 W=13 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l36 lab=IB_CMPL}
C {devices/lab_pin.sym} 980 180 0 0 {name=l37 lab=IREF}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l39 lab=VSS}
T {13 fingers, 1.97u} 1080 160 0 0 0.16 0.16 {}
T {IB_W 0.61u, cascoded} 1500 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -60 0 0 {name=M8 L=1 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l40 lab=IB_W}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l41 lab=VCN}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l42 lab=w_c}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l43 lab=VSS}
T {same finger density as M1} 1580 -80 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=M9 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l44 lab=w_c}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l45 lab=IREF}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l47 lab=VSS}
T {4 of 33 fingers, 0.606u} 1580 40 0 0 0.16 0.16 {}
T {PMOS mirror, 455n per W=2 L=4 finger; lvt because pfet_01v8 at this finger width will not converge in DC sweeps} 0 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=M10 L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} -20 440 0 0 {name=l49 lab=p_g}
C {devices/lab_pin.sym} 20 470 0 1 {name=l50 lab=p_g}
C {devices/lab_pin.sym} 20 440 0 1 {name=l51 lab=VDD}
T {diode, 4 fingers} 80 420 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 580 0 0 {name=M19 L=1 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l52 lab=p_g}
C {devices/lab_pin.sym} -20 580 0 0 {name=l53 lab=IREF}
C {devices/lab_pin.sym} 20 610 0 1 {name=l54 lab=feed_c}
C {devices/lab_pin.sym} 20 580 0 1 {name=l55 lab=VSS}
T {wide lvt cascode on IREF, not VCN, so the loop cannot rest at zero current} 80 560 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M11 L=4 W=12 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l56 lab=feed_c}
C {devices/lab_pin.sym} -20 700 0 0 {name=l57 lab=IREF}
C {devices/lab_pin.sym} 20 730 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 20 700 0 1 {name=l59 lab=VSS}
T {12 fingers, 1.82u} 80 680 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 440 0 0 {name=M12 L=4 W=22 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 410 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 480 440 0 0 {name=l61 lab=p_g}
C {devices/lab_pin.sym} 520 470 0 1 {name=l62 lab=IB_TIA2}
C {devices/lab_pin.sym} 520 440 0 1 {name=l63 lab=VDD}
T {11 fingers, 5.0u sourced} 580 420 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 440 0 0 {name=M13 L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 410 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 980 440 0 0 {name=l65 lab=p_g}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l66 lab=VBN}
C {devices/lab_pin.sym} 1020 440 0 1 {name=l67 lab=VDD}
T {4 fingers, 1.82u into the trim reference} 1080 420 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 440 0 0 {name=M14 L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 410 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l69 lab=p_g}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l70 lab=VCN}
C {devices/lab_pin.sym} 1520 440 0 1 {name=l71 lab=VDD}
T {4 fingers, 1.82u into the cascode bias} 1580 420 0 0 0.16 0.16 {}
T {trim reference, 28 units at 1.82u} 1000 840 0 0 0.2 0.2 {}
T {28 units, each an upper (A) and lower (B) W=0.5 L=20 segment. 28 = 77 * 12/33, so I_u = IREF/77} 2000 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 940 0 0 {name=M15 L=1 W=56 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 910 0 1 {name=l72 lab=VBN}
C {devices/lab_pin.sym} 980 940 0 0 {name=l73 lab=VCN}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l74 lab=trim_c}
C {devices/lab_pin.sym} 1020 940 0 1 {name=l75 lab=VSS}
T {lvt, W=2 L=1 per unit: about 0.15V more VDS than the main mirror} 1080 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1060 0 0 {name=MT1A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l76 lab=trim_c}
C {devices/lab_pin.sym} 1980 1060 0 0 {name=l77 lab=VBN}
C {devices/lab_pin.sym} 2020 1090 0 1 {name=l78 lab=trim_m}
C {devices/lab_pin.sym} 2020 1060 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1180 0 0 {name=MT1B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1150 0 1 {name=l80 lab=trim_m}
C {devices/lab_pin.sym} 1980 1180 0 0 {name=l81 lab=VBN}
C {devices/lab_pin.sym} 2020 1210 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 2020 1180 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1060 0 0 {name=MT2A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 1030 0 1 {name=l84 lab=trim_c}
C {devices/lab_pin.sym} 2230 1060 0 0 {name=l85 lab=VBN}
C {devices/lab_pin.sym} 2270 1090 0 1 {name=l86 lab=trim_m}
C {devices/lab_pin.sym} 2270 1060 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1180 0 0 {name=MT2B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 1150 0 1 {name=l88 lab=trim_m}
C {devices/lab_pin.sym} 2230 1180 0 0 {name=l89 lab=VBN}
C {devices/lab_pin.sym} 2270 1210 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2270 1180 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1060 0 0 {name=MT3A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l92 lab=trim_c}
C {devices/lab_pin.sym} 2480 1060 0 0 {name=l93 lab=VBN}
C {devices/lab_pin.sym} 2520 1090 0 1 {name=l94 lab=trim_m}
C {devices/lab_pin.sym} 2520 1060 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1180 0 0 {name=MT3B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1150 0 1 {name=l96 lab=trim_m}
C {devices/lab_pin.sym} 2480 1180 0 0 {name=l97 lab=VBN}
C {devices/lab_pin.sym} 2520 1210 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 2520 1180 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2750 1060 0 0 {name=MT4A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 1030 0 1 {name=l100 lab=trim_c}
C {devices/lab_pin.sym} 2730 1060 0 0 {name=l101 lab=VBN}
C {devices/lab_pin.sym} 2770 1090 0 1 {name=l102 lab=trim_m}
C {devices/lab_pin.sym} 2770 1060 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2750 1180 0 0 {name=MT4B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 1150 0 1 {name=l104 lab=trim_m}
C {devices/lab_pin.sym} 2730 1180 0 0 {name=l105 lab=VBN}
C {devices/lab_pin.sym} 2770 1210 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 2770 1180 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1060 0 0 {name=MT5A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1030 0 1 {name=l108 lab=trim_c}
C {devices/lab_pin.sym} 2980 1060 0 0 {name=l109 lab=VBN}
C {devices/lab_pin.sym} 3020 1090 0 1 {name=l110 lab=trim_m}
C {devices/lab_pin.sym} 3020 1060 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1180 0 0 {name=MT5B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1150 0 1 {name=l112 lab=trim_m}
C {devices/lab_pin.sym} 2980 1180 0 0 {name=l113 lab=VBN}
C {devices/lab_pin.sym} 3020 1210 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 3020 1180 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3250 1060 0 0 {name=MT6A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 1030 0 1 {name=l116 lab=trim_c}
C {devices/lab_pin.sym} 3230 1060 0 0 {name=l117 lab=VBN}
C {devices/lab_pin.sym} 3270 1090 0 1 {name=l118 lab=trim_m}
C {devices/lab_pin.sym} 3270 1060 0 1 {name=l119 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3250 1180 0 0 {name=MT6B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 1150 0 1 {name=l120 lab=trim_m}
C {devices/lab_pin.sym} 3230 1180 0 0 {name=l121 lab=VBN}
C {devices/lab_pin.sym} 3270 1210 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 3270 1180 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1060 0 0 {name=MT7A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1030 0 1 {name=l124 lab=trim_c}
C {devices/lab_pin.sym} 3480 1060 0 0 {name=l125 lab=VBN}
C {devices/lab_pin.sym} 3520 1090 0 1 {name=l126 lab=trim_m}
C {devices/lab_pin.sym} 3520 1060 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1180 0 0 {name=MT7B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1150 0 1 {name=l128 lab=trim_m}
C {devices/lab_pin.sym} 3480 1180 0 0 {name=l129 lab=VBN}
C {devices/lab_pin.sym} 3520 1210 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 3520 1180 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3750 1060 0 0 {name=MT8A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 1030 0 1 {name=l132 lab=trim_c}
C {devices/lab_pin.sym} 3730 1060 0 0 {name=l133 lab=VBN}
C {devices/lab_pin.sym} 3770 1090 0 1 {name=l134 lab=trim_m}
C {devices/lab_pin.sym} 3770 1060 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3750 1180 0 0 {name=MT8B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 1150 0 1 {name=l136 lab=trim_m}
C {devices/lab_pin.sym} 3730 1180 0 0 {name=l137 lab=VBN}
C {devices/lab_pin.sym} 3770 1210 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 3770 1180 0 1 {name=l139 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1060 0 0 {name=MT9A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1030 0 1 {name=l140 lab=trim_c}
C {devices/lab_pin.sym} 3980 1060 0 0 {name=l141 lab=VBN}
C {devices/lab_pin.sym} 4020 1090 0 1 {name=l142 lab=trim_m}
C {devices/lab_pin.sym} 4020 1060 0 1 {name=l143 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1180 0 0 {name=MT9B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1150 0 1 {name=l144 lab=trim_m}
C {devices/lab_pin.sym} 3980 1180 0 0 {name=l145 lab=VBN}
C {devices/lab_pin.sym} 4020 1210 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 4020 1180 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4250 1060 0 0 {name=MT10A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4270 1030 0 1 {name=l148 lab=trim_c}
C {devices/lab_pin.sym} 4230 1060 0 0 {name=l149 lab=VBN}
C {devices/lab_pin.sym} 4270 1090 0 1 {name=l150 lab=trim_m}
C {devices/lab_pin.sym} 4270 1060 0 1 {name=l151 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4250 1180 0 0 {name=MT10B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4270 1150 0 1 {name=l152 lab=trim_m}
C {devices/lab_pin.sym} 4230 1180 0 0 {name=l153 lab=VBN}
C {devices/lab_pin.sym} 4270 1210 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 4270 1180 0 1 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1060 0 0 {name=MT11A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 1030 0 1 {name=l156 lab=trim_c}
C {devices/lab_pin.sym} 4480 1060 0 0 {name=l157 lab=VBN}
C {devices/lab_pin.sym} 4520 1090 0 1 {name=l158 lab=trim_m}
C {devices/lab_pin.sym} 4520 1060 0 1 {name=l159 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1180 0 0 {name=MT11B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 1150 0 1 {name=l160 lab=trim_m}
C {devices/lab_pin.sym} 4480 1180 0 0 {name=l161 lab=VBN}
C {devices/lab_pin.sym} 4520 1210 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 4520 1180 0 1 {name=l163 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4750 1060 0 0 {name=MT12A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4770 1030 0 1 {name=l164 lab=trim_c}
C {devices/lab_pin.sym} 4730 1060 0 0 {name=l165 lab=VBN}
C {devices/lab_pin.sym} 4770 1090 0 1 {name=l166 lab=trim_m}
C {devices/lab_pin.sym} 4770 1060 0 1 {name=l167 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4750 1180 0 0 {name=MT12B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4770 1150 0 1 {name=l168 lab=trim_m}
C {devices/lab_pin.sym} 4730 1180 0 0 {name=l169 lab=VBN}
C {devices/lab_pin.sym} 4770 1210 0 1 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 4770 1180 0 1 {name=l171 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1060 0 0 {name=MT13A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 1030 0 1 {name=l172 lab=trim_c}
C {devices/lab_pin.sym} 4980 1060 0 0 {name=l173 lab=VBN}
C {devices/lab_pin.sym} 5020 1090 0 1 {name=l174 lab=trim_m}
C {devices/lab_pin.sym} 5020 1060 0 1 {name=l175 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1180 0 0 {name=MT13B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 1150 0 1 {name=l176 lab=trim_m}
C {devices/lab_pin.sym} 4980 1180 0 0 {name=l177 lab=VBN}
C {devices/lab_pin.sym} 5020 1210 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 5020 1180 0 1 {name=l179 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5250 1060 0 0 {name=MT14A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5270 1030 0 1 {name=l180 lab=trim_c}
C {devices/lab_pin.sym} 5230 1060 0 0 {name=l181 lab=VBN}
C {devices/lab_pin.sym} 5270 1090 0 1 {name=l182 lab=trim_m}
C {devices/lab_pin.sym} 5270 1060 0 1 {name=l183 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5250 1180 0 0 {name=MT14B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5270 1150 0 1 {name=l184 lab=trim_m}
C {devices/lab_pin.sym} 5230 1180 0 0 {name=l185 lab=VBN}
C {devices/lab_pin.sym} 5270 1210 0 1 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 5270 1180 0 1 {name=l187 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MT15A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 0 1 {name=l188 lab=trim_c}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l189 lab=VBN}
C {devices/lab_pin.sym} 2020 1330 0 1 {name=l190 lab=trim_m}
C {devices/lab_pin.sym} 2020 1300 0 1 {name=l191 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1420 0 0 {name=MT15B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1390 0 1 {name=l192 lab=trim_m}
C {devices/lab_pin.sym} 1980 1420 0 0 {name=l193 lab=VBN}
C {devices/lab_pin.sym} 2020 1450 0 1 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 2020 1420 0 1 {name=l195 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1300 0 0 {name=MT16A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 1270 0 1 {name=l196 lab=trim_c}
C {devices/lab_pin.sym} 2230 1300 0 0 {name=l197 lab=VBN}
C {devices/lab_pin.sym} 2270 1330 0 1 {name=l198 lab=trim_m}
C {devices/lab_pin.sym} 2270 1300 0 1 {name=l199 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1420 0 0 {name=MT16B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 1390 0 1 {name=l200 lab=trim_m}
C {devices/lab_pin.sym} 2230 1420 0 0 {name=l201 lab=VBN}
C {devices/lab_pin.sym} 2270 1450 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 2270 1420 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1300 0 0 {name=MT17A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1270 0 1 {name=l204 lab=trim_c}
C {devices/lab_pin.sym} 2480 1300 0 0 {name=l205 lab=VBN}
C {devices/lab_pin.sym} 2520 1330 0 1 {name=l206 lab=trim_m}
C {devices/lab_pin.sym} 2520 1300 0 1 {name=l207 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1420 0 0 {name=MT17B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1390 0 1 {name=l208 lab=trim_m}
C {devices/lab_pin.sym} 2480 1420 0 0 {name=l209 lab=VBN}
C {devices/lab_pin.sym} 2520 1450 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 2520 1420 0 1 {name=l211 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2750 1300 0 0 {name=MT18A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 1270 0 1 {name=l212 lab=trim_c}
C {devices/lab_pin.sym} 2730 1300 0 0 {name=l213 lab=VBN}
C {devices/lab_pin.sym} 2770 1330 0 1 {name=l214 lab=trim_m}
C {devices/lab_pin.sym} 2770 1300 0 1 {name=l215 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2750 1420 0 0 {name=MT18B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 1390 0 1 {name=l216 lab=trim_m}
C {devices/lab_pin.sym} 2730 1420 0 0 {name=l217 lab=VBN}
C {devices/lab_pin.sym} 2770 1450 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 2770 1420 0 1 {name=l219 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1300 0 0 {name=MT19A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1270 0 1 {name=l220 lab=trim_c}
C {devices/lab_pin.sym} 2980 1300 0 0 {name=l221 lab=VBN}
C {devices/lab_pin.sym} 3020 1330 0 1 {name=l222 lab=trim_m}
C {devices/lab_pin.sym} 3020 1300 0 1 {name=l223 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1420 0 0 {name=MT19B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1390 0 1 {name=l224 lab=trim_m}
C {devices/lab_pin.sym} 2980 1420 0 0 {name=l225 lab=VBN}
C {devices/lab_pin.sym} 3020 1450 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 3020 1420 0 1 {name=l227 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3250 1300 0 0 {name=MT20A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 1270 0 1 {name=l228 lab=trim_c}
C {devices/lab_pin.sym} 3230 1300 0 0 {name=l229 lab=VBN}
C {devices/lab_pin.sym} 3270 1330 0 1 {name=l230 lab=trim_m}
C {devices/lab_pin.sym} 3270 1300 0 1 {name=l231 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3250 1420 0 0 {name=MT20B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 1390 0 1 {name=l232 lab=trim_m}
C {devices/lab_pin.sym} 3230 1420 0 0 {name=l233 lab=VBN}
C {devices/lab_pin.sym} 3270 1450 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 3270 1420 0 1 {name=l235 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1300 0 0 {name=MT21A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1270 0 1 {name=l236 lab=trim_c}
C {devices/lab_pin.sym} 3480 1300 0 0 {name=l237 lab=VBN}
C {devices/lab_pin.sym} 3520 1330 0 1 {name=l238 lab=trim_m}
C {devices/lab_pin.sym} 3520 1300 0 1 {name=l239 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1420 0 0 {name=MT21B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1390 0 1 {name=l240 lab=trim_m}
C {devices/lab_pin.sym} 3480 1420 0 0 {name=l241 lab=VBN}
C {devices/lab_pin.sym} 3520 1450 0 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 3520 1420 0 1 {name=l243 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3750 1300 0 0 {name=MT22A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 1270 0 1 {name=l244 lab=trim_c}
C {devices/lab_pin.sym} 3730 1300 0 0 {name=l245 lab=VBN}
C {devices/lab_pin.sym} 3770 1330 0 1 {name=l246 lab=trim_m}
C {devices/lab_pin.sym} 3770 1300 0 1 {name=l247 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3750 1420 0 0 {name=MT22B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 1390 0 1 {name=l248 lab=trim_m}
C {devices/lab_pin.sym} 3730 1420 0 0 {name=l249 lab=VBN}
C {devices/lab_pin.sym} 3770 1450 0 1 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 3770 1420 0 1 {name=l251 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1300 0 0 {name=MT23A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1270 0 1 {name=l252 lab=trim_c}
C {devices/lab_pin.sym} 3980 1300 0 0 {name=l253 lab=VBN}
C {devices/lab_pin.sym} 4020 1330 0 1 {name=l254 lab=trim_m}
C {devices/lab_pin.sym} 4020 1300 0 1 {name=l255 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1420 0 0 {name=MT23B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1390 0 1 {name=l256 lab=trim_m}
C {devices/lab_pin.sym} 3980 1420 0 0 {name=l257 lab=VBN}
C {devices/lab_pin.sym} 4020 1450 0 1 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 4020 1420 0 1 {name=l259 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4250 1300 0 0 {name=MT24A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4270 1270 0 1 {name=l260 lab=trim_c}
C {devices/lab_pin.sym} 4230 1300 0 0 {name=l261 lab=VBN}
C {devices/lab_pin.sym} 4270 1330 0 1 {name=l262 lab=trim_m}
C {devices/lab_pin.sym} 4270 1300 0 1 {name=l263 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4250 1420 0 0 {name=MT24B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4270 1390 0 1 {name=l264 lab=trim_m}
C {devices/lab_pin.sym} 4230 1420 0 0 {name=l265 lab=VBN}
C {devices/lab_pin.sym} 4270 1450 0 1 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 4270 1420 0 1 {name=l267 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1300 0 0 {name=MT25A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 1270 0 1 {name=l268 lab=trim_c}
C {devices/lab_pin.sym} 4480 1300 0 0 {name=l269 lab=VBN}
C {devices/lab_pin.sym} 4520 1330 0 1 {name=l270 lab=trim_m}
C {devices/lab_pin.sym} 4520 1300 0 1 {name=l271 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1420 0 0 {name=MT25B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 1390 0 1 {name=l272 lab=trim_m}
C {devices/lab_pin.sym} 4480 1420 0 0 {name=l273 lab=VBN}
C {devices/lab_pin.sym} 4520 1450 0 1 {name=l274 lab=VSS}
C {devices/lab_pin.sym} 4520 1420 0 1 {name=l275 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4750 1300 0 0 {name=MT26A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4770 1270 0 1 {name=l276 lab=trim_c}
C {devices/lab_pin.sym} 4730 1300 0 0 {name=l277 lab=VBN}
C {devices/lab_pin.sym} 4770 1330 0 1 {name=l278 lab=trim_m}
C {devices/lab_pin.sym} 4770 1300 0 1 {name=l279 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4750 1420 0 0 {name=MT26B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4770 1390 0 1 {name=l280 lab=trim_m}
C {devices/lab_pin.sym} 4730 1420 0 0 {name=l281 lab=VBN}
C {devices/lab_pin.sym} 4770 1450 0 1 {name=l282 lab=VSS}
C {devices/lab_pin.sym} 4770 1420 0 1 {name=l283 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1300 0 0 {name=MT27A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 1270 0 1 {name=l284 lab=trim_c}
C {devices/lab_pin.sym} 4980 1300 0 0 {name=l285 lab=VBN}
C {devices/lab_pin.sym} 5020 1330 0 1 {name=l286 lab=trim_m}
C {devices/lab_pin.sym} 5020 1300 0 1 {name=l287 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1420 0 0 {name=MT27B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 1390 0 1 {name=l288 lab=trim_m}
C {devices/lab_pin.sym} 4980 1420 0 0 {name=l289 lab=VBN}
C {devices/lab_pin.sym} 5020 1450 0 1 {name=l290 lab=VSS}
C {devices/lab_pin.sym} 5020 1420 0 1 {name=l291 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5250 1300 0 0 {name=MT28A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5270 1270 0 1 {name=l292 lab=trim_c}
C {devices/lab_pin.sym} 5230 1300 0 0 {name=l293 lab=VBN}
C {devices/lab_pin.sym} 5270 1330 0 1 {name=l294 lab=trim_m}
C {devices/lab_pin.sym} 5270 1300 0 1 {name=l295 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5250 1420 0 0 {name=MT28B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5270 1390 0 1 {name=l296 lab=trim_m}
C {devices/lab_pin.sym} 5230 1420 0 0 {name=l297 lab=VBN}
C {devices/lab_pin.sym} 5270 1450 0 1 {name=l298 lab=VSS}
C {devices/lab_pin.sym} 5270 1420 0 1 {name=l299 lab=VSS}
T {VCN = VGS(M18) + 1.82u * R1} 1500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 940 0 0 {name=M18 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 910 0 1 {name=l300 lab=VCN}
C {devices/lab_pin.sym} 1480 940 0 0 {name=l301 lab=VCN}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l302 lab=vcn_r}
C {devices/lab_pin.sym} 1520 940 0 1 {name=l303 lab=VSS}
T {one W=1 finger, 12x the density of M1: its extra VGS grows with temperature as the tail headroom does} 1580 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 1080 0 0 {name=R1 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 1050 0 1 {name=l304 lab=vcn_r}
C {devices/lab_pin.sym} 1520 1110 0 1 {name=l305 lab=VSS}
C {devices/lab_pin.sym} 1500 1080 0 0 {name=l306 lab=VSS}
T {about 47k: with M18 it leaves the ITAIL and IB_W mirrors 0.11 V over VDSAT at ff and the ITAIL cascode 0.11 V at ss} 1600 1060 0 0 0.16 0.16 {}
T {BIAS_OK: a copy of IREF against a trip current that does not depend on IREF} 2000 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -60 0 0 {name=M20 L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=l401 lab=VDD}
C {devices/lab_pin.sym} 1980 -60 0 0 {name=l402 lab=trip_g}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l403 lab=trip_g}
C {devices/lab_pin.sym} 2020 -60 0 1 {name=l404 lab=VDD}
T {diode from VDD, 4 fingers as M10: (VDD - VSG)/R, 2.8u at tt (2.1u ss, 3.6u ff)} 2080 -80 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 80 0 0 {name=R2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l405 lab=trip_g}
C {devices/lab_pin.sym} 2020 110 0 1 {name=l406 lab=trip_1}
C {devices/lab_pin.sym} 2000 80 0 0 {name=l407 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 200 0 0 {name=R3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l408 lab=trip_1}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l409 lab=trip_2}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l410 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 320 0 0 {name=R4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l411 lab=trip_2}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l412 lab=trip_3}
C {devices/lab_pin.sym} 2000 320 0 0 {name=l413 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 440 0 0 {name=R5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 410 0 1 {name=l414 lab=trip_3}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l415 lab=VSS}
C {devices/lab_pin.sym} 2000 440 0 0 {name=l416 lab=VSS}
T {4 x 100 um, about 400k: no loop, so no start-up is needed} 2100 60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -60 0 0 {name=M21 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -90 0 1 {name=l417 lab=VDD}
C {devices/lab_pin.sym} 2480 -60 0 0 {name=l418 lab=trip_g}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l419 lab=ok_n}
C {devices/lab_pin.sym} 2520 -60 0 1 {name=l420 lab=VDD}
T {one finger: a quarter of the diode current (0.7u at tt) holds ok_n at VDD} 2580 -80 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=M22 L=4 W=11 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l421 lab=ok_n}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l422 lab=IREF}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l423 lab=VSS}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l424 lab=VSS}
T {11 of M2's 33 fingers: BIAS_OK rises at IREF = 1.5u (ss) to 2.6u (ff), below 4.5u, the low end of 5u +- 10 %} 2580 80 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -60 0 0 {name=M23 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -90 0 1 {name=l425 lab=VDD}
C {devices/lab_pin.sym} 2980 -60 0 0 {name=l426 lab=ok_n}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l427 lab=BIAS_OK}
C {devices/lab_pin.sym} 3020 -60 0 1 {name=l428 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=M24 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l429 lab=BIAS_OK}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l430 lab=ok_n}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l431 lab=VSS}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l432 lab=VSS}
T {output inverter, W=1 L=0.5: drives one logic input, and L limits the crowbar current while ok_n crosses; its NMOS holds BIAS_OK low whenever IREF is absent or floating} 3080 80 0 0 0.16 0.16 {}
