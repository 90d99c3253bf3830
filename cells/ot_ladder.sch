v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every resistor is the res_high_po_0p35 L = 20 unit that the TIA feedback uses, so window and trim step track} -200 -1760 0 0 0.2 0.2 {}
T {G divider, 18 over 22 units} -60 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1440 0 0 {name=RG1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -1470 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -1410 0 0 {name=l2 lab=VG_UPPER_1}
C {devices/lab_pin.sym} -20 -1440 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1360 0 0 {name=RG2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -1390 0 0 {name=l4 lab=VG_UPPER_1}
C {devices/lab_pin.sym} 0 -1330 0 0 {name=l5 lab=VG_UPPER_2}
C {devices/lab_pin.sym} -20 -1360 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1280 0 0 {name=RG3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -1310 0 0 {name=l7 lab=VG_UPPER_2}
C {devices/lab_pin.sym} 0 -1250 0 0 {name=l8 lab=VG_UPPER_3}
C {devices/lab_pin.sym} -20 -1280 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1200 0 0 {name=RG4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -1230 0 0 {name=l10 lab=VG_UPPER_3}
C {devices/lab_pin.sym} 0 -1170 0 0 {name=l11 lab=VG_UPPER_4}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1120 0 0 {name=RG5 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -1150 0 0 {name=l13 lab=VG_UPPER_4}
C {devices/lab_pin.sym} 0 -1090 0 0 {name=l14 lab=VG_UPPER_5}
C {devices/lab_pin.sym} -20 -1120 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1040 0 0 {name=RG6 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -1070 0 0 {name=l16 lab=VG_UPPER_5}
C {devices/lab_pin.sym} 0 -1010 0 0 {name=l17 lab=VG_UPPER_6}
C {devices/lab_pin.sym} -20 -1040 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -960 0 0 {name=RG7 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -990 0 0 {name=l19 lab=VG_UPPER_6}
C {devices/lab_pin.sym} 0 -930 0 0 {name=l20 lab=VG_UPPER_7}
C {devices/lab_pin.sym} -20 -960 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -880 0 0 {name=RG8 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -910 0 0 {name=l22 lab=VG_UPPER_7}
C {devices/lab_pin.sym} 0 -850 0 0 {name=l23 lab=VG_UPPER_8}
C {devices/lab_pin.sym} -20 -880 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -800 0 0 {name=RG9 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -830 0 0 {name=l25 lab=VG_UPPER_8}
C {devices/lab_pin.sym} 0 -770 0 0 {name=l26 lab=VG_UPPER_9}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -720 0 0 {name=RG10 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -750 0 0 {name=l28 lab=VG_UPPER_9}
C {devices/lab_pin.sym} 0 -690 0 0 {name=l29 lab=VG_UPPER_10}
C {devices/lab_pin.sym} -20 -720 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -640 0 0 {name=RG11 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -670 0 0 {name=l31 lab=VG_UPPER_10}
C {devices/lab_pin.sym} 0 -610 0 0 {name=l32 lab=VG_UPPER_11}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -560 0 0 {name=RG12 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -590 0 0 {name=l34 lab=VG_UPPER_11}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l35 lab=VG_UPPER_12}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -480 0 0 {name=RG13 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -510 0 0 {name=l37 lab=VG_UPPER_12}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l38 lab=VG_UPPER_13}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=RG14 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l40 lab=VG_UPPER_13}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l41 lab=VG_UPPER_14}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -320 0 0 {name=RG15 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -350 0 0 {name=l43 lab=VG_UPPER_14}
C {devices/lab_pin.sym} 0 -290 0 0 {name=l44 lab=VG_UPPER_15}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -240 0 0 {name=RG16 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l46 lab=VG_UPPER_15}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l47 lab=VG_UPPER_16}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -160 0 0 {name=RG17 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l49 lab=VG_UPPER_16}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l50 lab=VG_UPPER_17}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -80 0 0 {name=RG18 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -110 0 0 {name=l52 lab=VG_UPPER_17}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l53 lab=VG}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RG19 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l55 lab=VG}
C {devices/lab_pin.sym} 0 30 0 0 {name=l56 lab=VG_LOWER_1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 80 0 0 {name=RG20 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 50 0 0 {name=l58 lab=VG_LOWER_1}
C {devices/lab_pin.sym} 0 110 0 0 {name=l59 lab=VG_LOWER_2}
C {devices/lab_pin.sym} -20 80 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 160 0 0 {name=RG21 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l61 lab=VG_LOWER_2}
C {devices/lab_pin.sym} 0 190 0 0 {name=l62 lab=VG_LOWER_3}
C {devices/lab_pin.sym} -20 160 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 240 0 0 {name=RG22 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l64 lab=VG_LOWER_3}
C {devices/lab_pin.sym} 0 270 0 0 {name=l65 lab=VG_LOWER_4}
C {devices/lab_pin.sym} -20 240 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 320 0 0 {name=RG23 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l67 lab=VG_LOWER_4}
C {devices/lab_pin.sym} 0 350 0 0 {name=l68 lab=VG_LOWER_5}
C {devices/lab_pin.sym} -20 320 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=RG24 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l70 lab=VG_LOWER_5}
C {devices/lab_pin.sym} 0 430 0 0 {name=l71 lab=VG_LOWER_6}
C {devices/lab_pin.sym} -20 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 480 0 0 {name=RG25 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l73 lab=VG_LOWER_6}
C {devices/lab_pin.sym} 0 510 0 0 {name=l74 lab=VG_LOWER_7}
C {devices/lab_pin.sym} -20 480 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 560 0 0 {name=RG26 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l76 lab=VG_LOWER_7}
C {devices/lab_pin.sym} 0 590 0 0 {name=l77 lab=VG_LOWER_8}
C {devices/lab_pin.sym} -20 560 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 640 0 0 {name=RG27 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 610 0 0 {name=l79 lab=VG_LOWER_8}
C {devices/lab_pin.sym} 0 670 0 0 {name=l80 lab=VG_LOWER_9}
C {devices/lab_pin.sym} -20 640 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 720 0 0 {name=RG28 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 690 0 0 {name=l82 lab=VG_LOWER_9}
C {devices/lab_pin.sym} 0 750 0 0 {name=l83 lab=VG_LOWER_10}
C {devices/lab_pin.sym} -20 720 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=RG29 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l85 lab=VG_LOWER_10}
C {devices/lab_pin.sym} 0 830 0 0 {name=l86 lab=VG_LOWER_11}
C {devices/lab_pin.sym} -20 800 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 880 0 0 {name=RG30 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 850 0 0 {name=l88 lab=VG_LOWER_11}
C {devices/lab_pin.sym} 0 910 0 0 {name=l89 lab=VG_LOWER_12}
C {devices/lab_pin.sym} -20 880 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 960 0 0 {name=RG31 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l91 lab=VG_LOWER_12}
C {devices/lab_pin.sym} 0 990 0 0 {name=l92 lab=VG_LOWER_13}
C {devices/lab_pin.sym} -20 960 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1040 0 0 {name=RG32 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l94 lab=VG_LOWER_13}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l95 lab=VG_LOWER_14}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1120 0 0 {name=RG33 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l97 lab=VG_LOWER_14}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l98 lab=VG_LOWER_15}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1200 0 0 {name=RG34 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l100 lab=VG_LOWER_15}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l101 lab=VG_LOWER_16}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1280 0 0 {name=RG35 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l103 lab=VG_LOWER_16}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l104 lab=VG_LOWER_17}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1360 0 0 {name=RG36 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l106 lab=VG_LOWER_17}
C {devices/lab_pin.sym} 0 1390 0 0 {name=l107 lab=VG_LOWER_18}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1440 0 0 {name=RG37 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l109 lab=VG_LOWER_18}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l110 lab=VG_LOWER_19}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1520 0 0 {name=RG38 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1490 0 0 {name=l112 lab=VG_LOWER_19}
C {devices/lab_pin.sym} 0 1550 0 0 {name=l113 lab=VG_LOWER_20}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1600 0 0 {name=RG39 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l115 lab=VG_LOWER_20}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l116 lab=VG_LOWER_21}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1680 0 0 {name=RG40 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1650 0 0 {name=l118 lab=VG_LOWER_21}
C {devices/lab_pin.sym} 0 1710 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l120 lab=VSS}
T {REF divider, 18 over 22 units} 340 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -1440 0 0 {name=RREF1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -1470 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 400 -1410 0 0 {name=l122 lab=VREF_UPPER_1}
C {devices/lab_pin.sym} 380 -1440 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -1360 0 0 {name=RREF2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -1390 0 0 {name=l124 lab=VREF_UPPER_1}
C {devices/lab_pin.sym} 400 -1330 0 0 {name=l125 lab=VREF_UPPER_2}
C {devices/lab_pin.sym} 380 -1360 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -1280 0 0 {name=RREF3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -1310 0 0 {name=l127 lab=VREF_UPPER_2}
C {devices/lab_pin.sym} 400 -1250 0 0 {name=l128 lab=VREF_UPPER_3}
C {devices/lab_pin.sym} 380 -1280 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -1200 0 0 {name=RREF4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -1230 0 0 {name=l130 lab=VREF_UPPER_3}
C {devices/lab_pin.sym} 400 -1170 0 0 {name=l131 lab=VREF_UPPER_4}
C {devices/lab_pin.sym} 380 -1200 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -1120 0 0 {name=RREF5 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -1150 0 0 {name=l133 lab=VREF_UPPER_4}
C {devices/lab_pin.sym} 400 -1090 0 0 {name=l134 lab=VREF_UPPER_5}
C {devices/lab_pin.sym} 380 -1120 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -1040 0 0 {name=RREF6 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -1070 0 0 {name=l136 lab=VREF_UPPER_5}
C {devices/lab_pin.sym} 400 -1010 0 0 {name=l137 lab=VREF_UPPER_6}
C {devices/lab_pin.sym} 380 -1040 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -960 0 0 {name=RREF7 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -990 0 0 {name=l139 lab=VREF_UPPER_6}
C {devices/lab_pin.sym} 400 -930 0 0 {name=l140 lab=VREF_UPPER_7}
C {devices/lab_pin.sym} 380 -960 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -880 0 0 {name=RREF8 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -910 0 0 {name=l142 lab=VREF_UPPER_7}
C {devices/lab_pin.sym} 400 -850 0 0 {name=l143 lab=VREF_UPPER_8}
C {devices/lab_pin.sym} 380 -880 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -800 0 0 {name=RREF9 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -830 0 0 {name=l145 lab=VREF_UPPER_8}
C {devices/lab_pin.sym} 400 -770 0 0 {name=l146 lab=VREF_UPPER_9}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -720 0 0 {name=RREF10 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -750 0 0 {name=l148 lab=VREF_UPPER_9}
C {devices/lab_pin.sym} 400 -690 0 0 {name=l149 lab=VREF_UPPER_10}
C {devices/lab_pin.sym} 380 -720 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -640 0 0 {name=RREF11 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -670 0 0 {name=l151 lab=VREF_UPPER_10}
C {devices/lab_pin.sym} 400 -610 0 0 {name=l152 lab=VREF_UPPER_11}
C {devices/lab_pin.sym} 380 -640 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -560 0 0 {name=RREF12 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -590 0 0 {name=l154 lab=VREF_UPPER_11}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l155 lab=VREF_UPPER_12}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -480 0 0 {name=RREF13 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -510 0 0 {name=l157 lab=VREF_UPPER_12}
C {devices/lab_pin.sym} 400 -450 0 0 {name=l158 lab=VREF_UPPER_13}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -400 0 0 {name=RREF14 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l160 lab=VREF_UPPER_13}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l161 lab=VREF_UPPER_14}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -320 0 0 {name=RREF15 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -350 0 0 {name=l163 lab=VREF_UPPER_14}
C {devices/lab_pin.sym} 400 -290 0 0 {name=l164 lab=VREF_UPPER_15}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -240 0 0 {name=RREF16 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l166 lab=VREF_UPPER_15}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l167 lab=VREF_UPPER_16}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -160 0 0 {name=RREF17 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -190 0 0 {name=l169 lab=VREF_UPPER_16}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l170 lab=VREF_UPPER_17}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -80 0 0 {name=RREF18 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -110 0 0 {name=l172 lab=VREF_UPPER_17}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l173 lab=VREF}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RREF19 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l175 lab=VREF}
C {devices/lab_pin.sym} 400 30 0 0 {name=l176 lab=VREF_LOWER_1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 80 0 0 {name=RREF20 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 50 0 0 {name=l178 lab=VREF_LOWER_1}
C {devices/lab_pin.sym} 400 110 0 0 {name=l179 lab=VREF_LOWER_2}
C {devices/lab_pin.sym} 380 80 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 160 0 0 {name=RREF21 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 130 0 0 {name=l181 lab=VREF_LOWER_2}
C {devices/lab_pin.sym} 400 190 0 0 {name=l182 lab=VREF_LOWER_3}
C {devices/lab_pin.sym} 380 160 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 240 0 0 {name=RREF22 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 210 0 0 {name=l184 lab=VREF_LOWER_3}
C {devices/lab_pin.sym} 400 270 0 0 {name=l185 lab=VREF_LOWER_4}
C {devices/lab_pin.sym} 380 240 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 320 0 0 {name=RREF23 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 290 0 0 {name=l187 lab=VREF_LOWER_4}
C {devices/lab_pin.sym} 400 350 0 0 {name=l188 lab=VREF_LOWER_5}
C {devices/lab_pin.sym} 380 320 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 400 0 0 {name=RREF24 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l190 lab=VREF_LOWER_5}
C {devices/lab_pin.sym} 400 430 0 0 {name=l191 lab=VREF_LOWER_6}
C {devices/lab_pin.sym} 380 400 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 480 0 0 {name=RREF25 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 450 0 0 {name=l193 lab=VREF_LOWER_6}
C {devices/lab_pin.sym} 400 510 0 0 {name=l194 lab=VREF_LOWER_7}
C {devices/lab_pin.sym} 380 480 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 560 0 0 {name=RREF26 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 530 0 0 {name=l196 lab=VREF_LOWER_7}
C {devices/lab_pin.sym} 400 590 0 0 {name=l197 lab=VREF_LOWER_8}
C {devices/lab_pin.sym} 380 560 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 640 0 0 {name=RREF27 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 610 0 0 {name=l199 lab=VREF_LOWER_8}
C {devices/lab_pin.sym} 400 670 0 0 {name=l200 lab=VREF_LOWER_9}
C {devices/lab_pin.sym} 380 640 0 0 {name=l201 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 720 0 0 {name=RREF28 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 690 0 0 {name=l202 lab=VREF_LOWER_9}
C {devices/lab_pin.sym} 400 750 0 0 {name=l203 lab=VREF_LOWER_10}
C {devices/lab_pin.sym} 380 720 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 800 0 0 {name=RREF29 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 770 0 0 {name=l205 lab=VREF_LOWER_10}
C {devices/lab_pin.sym} 400 830 0 0 {name=l206 lab=VREF_LOWER_11}
C {devices/lab_pin.sym} 380 800 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 880 0 0 {name=RREF30 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 850 0 0 {name=l208 lab=VREF_LOWER_11}
C {devices/lab_pin.sym} 400 910 0 0 {name=l209 lab=VREF_LOWER_12}
C {devices/lab_pin.sym} 380 880 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 960 0 0 {name=RREF31 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 930 0 0 {name=l211 lab=VREF_LOWER_12}
C {devices/lab_pin.sym} 400 990 0 0 {name=l212 lab=VREF_LOWER_13}
C {devices/lab_pin.sym} 380 960 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1040 0 0 {name=RREF32 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1010 0 0 {name=l214 lab=VREF_LOWER_13}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l215 lab=VREF_LOWER_14}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1120 0 0 {name=RREF33 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1090 0 0 {name=l217 lab=VREF_LOWER_14}
C {devices/lab_pin.sym} 400 1150 0 0 {name=l218 lab=VREF_LOWER_15}
C {devices/lab_pin.sym} 380 1120 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1200 0 0 {name=RREF34 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l220 lab=VREF_LOWER_15}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l221 lab=VREF_LOWER_16}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1280 0 0 {name=RREF35 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1250 0 0 {name=l223 lab=VREF_LOWER_16}
C {devices/lab_pin.sym} 400 1310 0 0 {name=l224 lab=VREF_LOWER_17}
C {devices/lab_pin.sym} 380 1280 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1360 0 0 {name=RREF36 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l226 lab=VREF_LOWER_17}
C {devices/lab_pin.sym} 400 1390 0 0 {name=l227 lab=VREF_LOWER_18}
C {devices/lab_pin.sym} 380 1360 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1440 0 0 {name=RREF37 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1410 0 0 {name=l229 lab=VREF_LOWER_18}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l230 lab=VREF_LOWER_19}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1520 0 0 {name=RREF38 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1490 0 0 {name=l232 lab=VREF_LOWER_19}
C {devices/lab_pin.sym} 400 1550 0 0 {name=l233 lab=VREF_LOWER_20}
C {devices/lab_pin.sym} 380 1520 0 0 {name=l234 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1600 0 0 {name=RREF39 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l235 lab=VREF_LOWER_20}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l236 lab=VREF_LOWER_21}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l237 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1680 0 0 {name=RREF40 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1650 0 0 {name=l238 lab=VREF_LOWER_21}
C {devices/lab_pin.sym} 400 1710 0 0 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 380 1680 0 0 {name=l240 lab=VSS}
T {about 3.6 pF on each reference, bottom plate (c1) to VSS} 700 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l241 lab=VG}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l243 lab=VG}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l245 lab=VREF}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l247 lab=VREF}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l248 lab=VSS}
T {window string, two units per side} 1200 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -700 0 0 {name=RW1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -730 0 0 {name=l249 lab=VH}
C {devices/lab_pin.sym} 1300 -670 0 0 {name=l250 lab=VH_MIDDLE}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l251 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -620 0 0 {name=RW2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -650 0 0 {name=l252 lab=VH_MIDDLE}
C {devices/lab_pin.sym} 1300 -590 0 0 {name=l253 lab=VREF}
C {devices/lab_pin.sym} 1280 -620 0 0 {name=l254 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -540 0 0 {name=RW3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -570 0 0 {name=l255 lab=VREF}
C {devices/lab_pin.sym} 1300 -510 0 0 {name=l256 lab=VL_MIDDLE}
C {devices/lab_pin.sym} 1280 -540 0 0 {name=l257 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -460 0 0 {name=RW4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -490 0 0 {name=l258 lab=VL_MIDDLE}
C {devices/lab_pin.sym} 1300 -430 0 0 {name=l259 lab=VL}
C {devices/lab_pin.sym} 1280 -460 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=M1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l262 lab=IB_W}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l263 lab=IB_W}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l264 lab=VDD}
T {long 1:1 pfet mirror, W*L = 32 um^2 for about 1 % copy error} 1660 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=M2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l266 lab=IB_W}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l267 lab=VH}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l269 lab=VDD}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l270 lab=IB_W}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l271 lab=SINK}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l272 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M4 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l273 lab=SINK}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l274 lab=SINK}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l276 lab=VSS}
T {long 1:1 nfet mirror, W*L = 16 um^2} 1660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M5 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l277 lab=VL}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l278 lab=SINK}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l280 lab=VSS}
C {devices/iopin.sym} -400 -2080 0 0 {name=p281 lab=VDD}
C {devices/iopin.sym} -400 -2060 0 0 {name=p282 lab=VSS}
C {devices/iopin.sym} -400 -2040 0 0 {name=p283 lab=IB_W}
C {devices/opin.sym} -400 -2020 0 0 {name=p284 lab=VG}
C {devices/opin.sym} -400 -2000 0 0 {name=p285 lab=VREF}
C {devices/opin.sym} -400 -1980 0 0 {name=p286 lab=VH}
C {devices/opin.sym} -400 -1960 0 0 {name=p287 lab=VL}
