v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Orthem alpha replica: a trim current that follows I_T times alpha} -300 -900 0 0 0.2 0.2 {}
T {LSB = kappa (I_A/I_T) dV0 / |dVGS/dT| (tanh x / x), x = dV0 (gm/Id) / 2, kappa = I_u/dI = 1/28. The replica sits at the transducers' L and current density, so gm/Id cancels at every corner and temperature.} -300 -860 0 0 0.16 0.16 {}
T {dV0 = 2/56 of V(IB_D3), a res_high_po string, and V(IB_D3) = VGS(M1) - VGS(M2) + VGS(M3), three devices on IREF copies with no loop, so no start-up is needed. ITRIM = I_A tanh x feeds the 28-unit trim reference and, a third of it, the window. The lvt follower's PTAT share sets the tempco that cancels tanh x / x and the drift of |dVGS/dT|.} -300 -830 0 0 0.16 0.16 {}
T {IREF enters dV0 only through the VGS logarithms, and no resistor value enters it.} -300 -800 0 0 0.16 0.16 {}
C {devices/iopin.sym} -300 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -680 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -660 0 0 {name=p3 lab=IB_A}
C {devices/iopin.sym} -300 -640 0 0 {name=p4 lab=IB_D1}
C {devices/iopin.sym} -300 -620 0 0 {name=p5 lab=IB_D2}
C {devices/iopin.sym} -300 -600 0 0 {name=p6 lab=IB_D3}
C {devices/iopin.sym} -300 -580 0 0 {name=p7 lab=ITRIM}
T {replica pair} 0 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MA L=0.6 W=240 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1001 lab=ITRIM}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1002 lab=IB_D3}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1003 lab=IB_A}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l1004 lab=VSS}
T {transducer L and density: 2u in 240 against 5u in 600, 20 um fingers} 80 -320 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MB L=0.6 W=240 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l1005 lab=mirror}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l1006 lab=gate_b}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l1007 lab=IB_A}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l1008 lab=VSS}
T {as MA} 580 -320 0 0 0.16 0.16 {}
T {mirror into ITRIM} 0 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -560 0 0 {name=MP1 L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l1009 lab=VDD}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l1010 lab=mirror}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1011 lab=mirror}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l1012 lab=VDD}
T {ot_bias's trim diode size at a like current, so both replica drains sit one VSG below VDD} 80 -580 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -560 0 0 {name=MP2 L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -590 0 1 {name=l1013 lab=VDD}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l1014 lab=mirror}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l1015 lab=ITRIM}
C {devices/lab_pin.sym} 520 -560 0 1 {name=l1016 lab=VDD}
T {as MP1; its drain is held at the trim diode's VSG, which matches MP1's} 580 -580 0 0 0.16 0.16 {}
T {dV0 source} 1000 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l1017 lab=IB_D1}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l1018 lab=IB_D1}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l1019 lab=VSS}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l1020 lab=VSS}
T {diode at 0.46u, moderate inversion: about 0.63 V} 1080 -320 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -300 0 0 {name=M2 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l1021 lab=VDD}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l1022 lab=IB_D1}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l1023 lab=IB_D2}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l1024 lab=VSS}
T {wide lvt follower, weak inversion: its source sits 0.21 V up, the lvt VT step and a PTAT share, which keeps the sink 0.12 V over VDSAT} 1580 -320 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=M3 L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l1025 lab=IB_D3}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l1026 lab=IB_D3}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l1027 lab=IB_D2}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l1028 lab=VSS}
T {diode at 0.91u less the string's 0.19u: its CTAT slope against M2's PTAT share leaves dV0 falling 0.03 %/K} 2080 -320 0 0 0.16 0.16 {}
T {string, 56 units of L = 80: gate_b is 2 units below gate_a} 2500 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 -300 0 0 {name=R1 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -330 0 1 {name=l1029 lab=IB_D3}
C {devices/lab_pin.sym} 2500 -270 0 1 {name=l1030 lab=string_1}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l1031 lab=VSS}
T {about 4.5 MOhm in all, 0.19u: M3 keeps most of its current} 2580 -320 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 -180 0 0 {name=R2 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -210 0 1 {name=l1032 lab=string_1}
C {devices/lab_pin.sym} 2500 -150 0 1 {name=l1033 lab=gate_b}
C {devices/lab_pin.sym} 2480 -180 0 0 {name=l1034 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 -60 0 0 {name=R3 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -90 0 1 {name=l1035 lab=gate_b}
C {devices/lab_pin.sym} 2500 -30 0 1 {name=l1036 lab=string_3}
C {devices/lab_pin.sym} 2480 -60 0 0 {name=l1037 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 60 0 0 {name=R4 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 30 0 1 {name=l1038 lab=string_3}
C {devices/lab_pin.sym} 2500 90 0 1 {name=l1039 lab=string_4}
C {devices/lab_pin.sym} 2480 60 0 0 {name=l1040 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 180 0 0 {name=R5 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 150 0 1 {name=l1041 lab=string_4}
C {devices/lab_pin.sym} 2500 210 0 1 {name=l1042 lab=string_5}
C {devices/lab_pin.sym} 2480 180 0 0 {name=l1043 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 300 0 0 {name=R6 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 270 0 1 {name=l1044 lab=string_5}
C {devices/lab_pin.sym} 2500 330 0 1 {name=l1045 lab=string_6}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l1046 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 420 0 0 {name=R7 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 390 0 1 {name=l1047 lab=string_6}
C {devices/lab_pin.sym} 2500 450 0 1 {name=l1048 lab=string_7}
C {devices/lab_pin.sym} 2480 420 0 0 {name=l1049 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 540 0 0 {name=R8 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 510 0 1 {name=l1050 lab=string_7}
C {devices/lab_pin.sym} 2500 570 0 1 {name=l1051 lab=string_8}
C {devices/lab_pin.sym} 2480 540 0 0 {name=l1052 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 660 0 0 {name=R9 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 630 0 1 {name=l1053 lab=string_8}
C {devices/lab_pin.sym} 2500 690 0 1 {name=l1054 lab=string_9}
C {devices/lab_pin.sym} 2480 660 0 0 {name=l1055 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 780 0 0 {name=R10 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 750 0 1 {name=l1056 lab=string_9}
C {devices/lab_pin.sym} 2500 810 0 1 {name=l1057 lab=string_10}
C {devices/lab_pin.sym} 2480 780 0 0 {name=l1058 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 900 0 0 {name=R11 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 870 0 1 {name=l1059 lab=string_10}
C {devices/lab_pin.sym} 2500 930 0 1 {name=l1060 lab=string_11}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l1061 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1020 0 0 {name=R12 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 990 0 1 {name=l1062 lab=string_11}
C {devices/lab_pin.sym} 2500 1050 0 1 {name=l1063 lab=string_12}
C {devices/lab_pin.sym} 2480 1020 0 0 {name=l1064 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1140 0 0 {name=R13 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1110 0 1 {name=l1065 lab=string_12}
C {devices/lab_pin.sym} 2500 1170 0 1 {name=l1066 lab=string_13}
C {devices/lab_pin.sym} 2480 1140 0 0 {name=l1067 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1260 0 0 {name=R14 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1230 0 1 {name=l1068 lab=string_13}
C {devices/lab_pin.sym} 2500 1290 0 1 {name=l1069 lab=string_14}
C {devices/lab_pin.sym} 2480 1260 0 0 {name=l1070 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 -300 0 0 {name=R15 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2750 -330 0 1 {name=l1071 lab=string_14}
C {devices/lab_pin.sym} 2750 -270 0 1 {name=l1072 lab=string_15}
C {devices/lab_pin.sym} 2730 -300 0 0 {name=l1073 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 -180 0 0 {name=R16 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2750 -210 0 1 {name=l1074 lab=string_15}
C {devices/lab_pin.sym} 2750 -150 0 1 {name=l1075 lab=string_16}
C {devices/lab_pin.sym} 2730 -180 0 0 {name=l1076 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 -60 0 0 {name=R17 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2750 -90 0 1 {name=l1077 lab=string_16}
C {devices/lab_pin.sym} 2750 -30 0 1 {name=l1078 lab=string_17}
C {devices/lab_pin.sym} 2730 -60 0 0 {name=l1079 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 60 0 0 {name=R18 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2750 30 0 1 {name=l1080 lab=string_17}
C {devices/lab_pin.sym} 2750 90 0 1 {name=l1081 lab=string_18}
C {devices/lab_pin.sym} 2730 60 0 0 {name=l1082 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 180 0 0 {name=R19 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2750 150 0 1 {name=l1083 lab=string_18}
C {devices/lab_pin.sym} 2750 210 0 1 {name=l1084 lab=string_19}
C {devices/lab_pin.sym} 2730 180 0 0 {name=l1085 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 300 0 0 {name=R20 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2750 270 0 1 {name=l1086 lab=string_19}
C {devices/lab_pin.sym} 2750 330 0 1 {name=l1087 lab=string_20}
C {devices/lab_pin.sym} 2730 300 0 0 {name=l1088 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 420 0 0 {name=R21 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2750 390 0 1 {name=l1089 lab=string_20}
C {devices/lab_pin.sym} 2750 450 0 1 {name=l1090 lab=string_21}
C {devices/lab_pin.sym} 2730 420 0 0 {name=l1091 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 540 0 0 {name=R22 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2750 510 0 1 {name=l1092 lab=string_21}
C {devices/lab_pin.sym} 2750 570 0 1 {name=l1093 lab=string_22}
C {devices/lab_pin.sym} 2730 540 0 0 {name=l1094 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 660 0 0 {name=R23 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2750 630 0 1 {name=l1095 lab=string_22}
C {devices/lab_pin.sym} 2750 690 0 1 {name=l1096 lab=string_23}
C {devices/lab_pin.sym} 2730 660 0 0 {name=l1097 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 780 0 0 {name=R24 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2750 750 0 1 {name=l1098 lab=string_23}
C {devices/lab_pin.sym} 2750 810 0 1 {name=l1099 lab=string_24}
C {devices/lab_pin.sym} 2730 780 0 0 {name=l1100 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 900 0 0 {name=R25 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2750 870 0 1 {name=l1101 lab=string_24}
C {devices/lab_pin.sym} 2750 930 0 1 {name=l1102 lab=string_25}
C {devices/lab_pin.sym} 2730 900 0 0 {name=l1103 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 1020 0 0 {name=R26 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2750 990 0 1 {name=l1104 lab=string_25}
C {devices/lab_pin.sym} 2750 1050 0 1 {name=l1105 lab=string_26}
C {devices/lab_pin.sym} 2730 1020 0 0 {name=l1106 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 1140 0 0 {name=R27 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2750 1110 0 1 {name=l1107 lab=string_26}
C {devices/lab_pin.sym} 2750 1170 0 1 {name=l1108 lab=string_27}
C {devices/lab_pin.sym} 2730 1140 0 0 {name=l1109 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 1260 0 0 {name=R28 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2750 1230 0 1 {name=l1110 lab=string_27}
C {devices/lab_pin.sym} 2750 1290 0 1 {name=l1111 lab=string_28}
C {devices/lab_pin.sym} 2730 1260 0 0 {name=l1112 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 -300 0 0 {name=R29 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -330 0 1 {name=l1113 lab=string_28}
C {devices/lab_pin.sym} 3000 -270 0 1 {name=l1114 lab=string_29}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l1115 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 -180 0 0 {name=R30 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -210 0 1 {name=l1116 lab=string_29}
C {devices/lab_pin.sym} 3000 -150 0 1 {name=l1117 lab=string_30}
C {devices/lab_pin.sym} 2980 -180 0 0 {name=l1118 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 -60 0 0 {name=R31 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -90 0 1 {name=l1119 lab=string_30}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l1120 lab=string_31}
C {devices/lab_pin.sym} 2980 -60 0 0 {name=l1121 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 60 0 0 {name=R32 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l1122 lab=string_31}
C {devices/lab_pin.sym} 3000 90 0 1 {name=l1123 lab=string_32}
C {devices/lab_pin.sym} 2980 60 0 0 {name=l1124 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 180 0 0 {name=R33 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 150 0 1 {name=l1125 lab=string_32}
C {devices/lab_pin.sym} 3000 210 0 1 {name=l1126 lab=string_33}
C {devices/lab_pin.sym} 2980 180 0 0 {name=l1127 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 300 0 0 {name=R34 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 270 0 1 {name=l1128 lab=string_33}
C {devices/lab_pin.sym} 3000 330 0 1 {name=l1129 lab=string_34}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l1130 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 420 0 0 {name=R35 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 390 0 1 {name=l1131 lab=string_34}
C {devices/lab_pin.sym} 3000 450 0 1 {name=l1132 lab=string_35}
C {devices/lab_pin.sym} 2980 420 0 0 {name=l1133 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 540 0 0 {name=R36 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 510 0 1 {name=l1134 lab=string_35}
C {devices/lab_pin.sym} 3000 570 0 1 {name=l1135 lab=string_36}
C {devices/lab_pin.sym} 2980 540 0 0 {name=l1136 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 660 0 0 {name=R37 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 630 0 1 {name=l1137 lab=string_36}
C {devices/lab_pin.sym} 3000 690 0 1 {name=l1138 lab=string_37}
C {devices/lab_pin.sym} 2980 660 0 0 {name=l1139 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 780 0 0 {name=R38 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 750 0 1 {name=l1140 lab=string_37}
C {devices/lab_pin.sym} 3000 810 0 1 {name=l1141 lab=string_38}
C {devices/lab_pin.sym} 2980 780 0 0 {name=l1142 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 900 0 0 {name=R39 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 870 0 1 {name=l1143 lab=string_38}
C {devices/lab_pin.sym} 3000 930 0 1 {name=l1144 lab=string_39}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l1145 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 1020 0 0 {name=R40 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 990 0 1 {name=l1146 lab=string_39}
C {devices/lab_pin.sym} 3000 1050 0 1 {name=l1147 lab=string_40}
C {devices/lab_pin.sym} 2980 1020 0 0 {name=l1148 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 1140 0 0 {name=R41 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1110 0 1 {name=l1149 lab=string_40}
C {devices/lab_pin.sym} 3000 1170 0 1 {name=l1150 lab=string_41}
C {devices/lab_pin.sym} 2980 1140 0 0 {name=l1151 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 1260 0 0 {name=R42 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1230 0 1 {name=l1152 lab=string_41}
C {devices/lab_pin.sym} 3000 1290 0 1 {name=l1153 lab=string_42}
C {devices/lab_pin.sym} 2980 1260 0 0 {name=l1154 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3250 -300 0 0 {name=R43 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3250 -330 0 1 {name=l1155 lab=string_42}
C {devices/lab_pin.sym} 3250 -270 0 1 {name=l1156 lab=string_43}
C {devices/lab_pin.sym} 3230 -300 0 0 {name=l1157 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3250 -180 0 0 {name=R44 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3250 -210 0 1 {name=l1158 lab=string_43}
C {devices/lab_pin.sym} 3250 -150 0 1 {name=l1159 lab=string_44}
C {devices/lab_pin.sym} 3230 -180 0 0 {name=l1160 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3250 -60 0 0 {name=R45 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3250 -90 0 1 {name=l1161 lab=string_44}
C {devices/lab_pin.sym} 3250 -30 0 1 {name=l1162 lab=string_45}
C {devices/lab_pin.sym} 3230 -60 0 0 {name=l1163 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3250 60 0 0 {name=R46 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3250 30 0 1 {name=l1164 lab=string_45}
C {devices/lab_pin.sym} 3250 90 0 1 {name=l1165 lab=string_46}
C {devices/lab_pin.sym} 3230 60 0 0 {name=l1166 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3250 180 0 0 {name=R47 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3250 150 0 1 {name=l1167 lab=string_46}
C {devices/lab_pin.sym} 3250 210 0 1 {name=l1168 lab=string_47}
C {devices/lab_pin.sym} 3230 180 0 0 {name=l1169 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3250 300 0 0 {name=R48 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3250 270 0 1 {name=l1170 lab=string_47}
C {devices/lab_pin.sym} 3250 330 0 1 {name=l1171 lab=string_48}
C {devices/lab_pin.sym} 3230 300 0 0 {name=l1172 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3250 420 0 0 {name=R49 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3250 390 0 1 {name=l1173 lab=string_48}
C {devices/lab_pin.sym} 3250 450 0 1 {name=l1174 lab=string_49}
C {devices/lab_pin.sym} 3230 420 0 0 {name=l1175 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3250 540 0 0 {name=R50 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3250 510 0 1 {name=l1176 lab=string_49}
C {devices/lab_pin.sym} 3250 570 0 1 {name=l1177 lab=string_50}
C {devices/lab_pin.sym} 3230 540 0 0 {name=l1178 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3250 660 0 0 {name=R51 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3250 630 0 1 {name=l1179 lab=string_50}
C {devices/lab_pin.sym} 3250 690 0 1 {name=l1180 lab=string_51}
C {devices/lab_pin.sym} 3230 660 0 0 {name=l1181 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3250 780 0 0 {name=R52 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3250 750 0 1 {name=l1182 lab=string_51}
C {devices/lab_pin.sym} 3250 810 0 1 {name=l1183 lab=string_52}
C {devices/lab_pin.sym} 3230 780 0 0 {name=l1184 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3250 900 0 0 {name=R53 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3250 870 0 1 {name=l1185 lab=string_52}
C {devices/lab_pin.sym} 3250 930 0 1 {name=l1186 lab=string_53}
C {devices/lab_pin.sym} 3230 900 0 0 {name=l1187 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3250 1020 0 0 {name=R54 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3250 990 0 1 {name=l1188 lab=string_53}
C {devices/lab_pin.sym} 3250 1050 0 1 {name=l1189 lab=string_54}
C {devices/lab_pin.sym} 3230 1020 0 0 {name=l1190 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3250 1140 0 0 {name=R55 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3250 1110 0 1 {name=l1191 lab=string_54}
C {devices/lab_pin.sym} 3250 1170 0 1 {name=l1192 lab=string_55}
C {devices/lab_pin.sym} 3230 1140 0 0 {name=l1193 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3250 1260 0 0 {name=R56 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3250 1230 0 1 {name=l1194 lab=string_55}
C {devices/lab_pin.sym} 3250 1290 0 1 {name=l1195 lab=VSS}
C {devices/lab_pin.sym} 3230 1260 0 0 {name=l1196 lab=VSS}
