v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every resistor is the res_high_po_0p35 L = 20 unit that the TIA feedback uses, so window and trim step track} -200 -1760 0 0 0.2 0.2 {}
T {G divider, 17 over 23 units, so VS keeps the tail cascode 0.1 V clear at code -63, ss_0C_1v71} -60 -1600 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 0 -130 0 0 {name=l50 lab=VG}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -80 0 0 {name=RG18 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -110 0 0 {name=l52 lab=VG}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l53 lab=VG_LOWER_0}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RG19 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l55 lab=VG_LOWER_0}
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
T {window string, two units per side; its current, IB_W, is a third of the trim reference feed} 1200 -780 0 0 0.2 0.2 {}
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
C {devices/iopin.sym} -400 -1940 0 0 {name=p288 lab=IB_R}
T {reference: replica of the ot_load diode at its own current, so VREF = DR at code 0} 1900 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -700 0 0 {name=M6 L=5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -730 0 1 {name=l290 lab=VDD}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l291 lab=VREF}
C {devices/lab_pin.sym} 2020 -670 0 1 {name=l292 lab=VREF}
C {devices/lab_pin.sym} 2020 -700 0 1 {name=l293 lab=VDD}
T {same size as ot_load's diode, 4 x 5 um} 2060 -720 0 0 0.2 0.2 {}
T {eight copies of M17: 8 I_R = I_T/2 less 3 %, about what the VREF pin's 10 MOhm draws} 1900 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=M7 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l294 lab=VREF}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l295 lab=SINK_R}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l296 lab=VSS}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l297 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=M8 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l298 lab=VREF}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l299 lab=SINK_R}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l300 lab=VSS}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l301 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=M9 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l302 lab=VREF}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l303 lab=SINK_R}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l304 lab=VSS}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l305 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=M10 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l306 lab=VREF}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l307 lab=SINK_R}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l308 lab=VSS}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l309 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=M11 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l310 lab=VREF}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l311 lab=SINK_R}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l312 lab=VSS}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l313 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -300 0 0 {name=M12 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -330 0 1 {name=l314 lab=VREF}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l315 lab=SINK_R}
C {devices/lab_pin.sym} 3020 -270 0 1 {name=l316 lab=VSS}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=l317 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -300 0 0 {name=M13 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l318 lab=VREF}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l319 lab=SINK_R}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l320 lab=VSS}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l321 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -300 0 0 {name=M14 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -330 0 1 {name=l322 lab=VREF}
C {devices/lab_pin.sym} 3380 -300 0 0 {name=l323 lab=SINK_R}
C {devices/lab_pin.sym} 3420 -270 0 1 {name=l324 lab=VSS}
C {devices/lab_pin.sym} 3420 -300 0 1 {name=l325 lab=VSS}
T {VREF's sink bias: an IREF copy, apart from the window current that follows the trim step} 3700 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -700 0 0 {name=M15 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -730 0 1 {name=l3001 lab=VDD}
C {devices/lab_pin.sym} 3780 -700 0 0 {name=l3002 lab=IB_R}
C {devices/lab_pin.sym} 3820 -670 0 1 {name=l3003 lab=IB_R}
C {devices/lab_pin.sym} 3820 -700 0 1 {name=l3004 lab=VDD}
T {M1's size} 3880 -720 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -500 0 0 {name=M16 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -530 0 1 {name=l3005 lab=VDD}
C {devices/lab_pin.sym} 3780 -500 0 0 {name=l3006 lab=IB_R}
C {devices/lab_pin.sym} 3820 -470 0 1 {name=l3007 lab=SINK_R}
C {devices/lab_pin.sym} 3820 -500 0 1 {name=l3008 lab=VDD}
T {M3's size} 3880 -520 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -100 0 0 {name=M17 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -130 0 1 {name=l3009 lab=SINK_R}
C {devices/lab_pin.sym} 3780 -100 0 0 {name=l3010 lab=SINK_R}
C {devices/lab_pin.sym} 3820 -70 0 1 {name=l3011 lab=VSS}
C {devices/lab_pin.sym} 3820 -100 0 1 {name=l3012 lab=VSS}
T {M4's size} 3880 -120 0 0 0.16 0.16 {}
