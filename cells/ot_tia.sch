v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=INN}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=INP}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=FB}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=IB1}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=IB2}
T {two-stage Miller OTA with Rf || Cf feedback} -420 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l9 lab=MIRROR}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l11 lab=MIRROR}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l12 lab=VDD}
T {lvt load keeps STAGE1 high enough for the pair at ss 1.71 V. L=2 for gain} 70 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=M4 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l13 lab=STAGE1}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l15 lab=MIRROR}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l16 lab=VDD}
T {matches M3} 70 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l17 lab=MIRROR}
C {devices/lab_pin.sym} 20 30 0 1 {name=l18 lab=IB1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l19 lab=INN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 lab=VSS}
T {wide lvt pair in weak inversion leaves 0.4 V on the tail at ss} 70 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=M2 L=1.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l21 lab=STAGE1}
C {devices/lab_pin.sym} 20 180 0 1 {name=l22 lab=IB1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l23 lab=INP}
C {devices/lab_pin.sym} 20 150 0 1 {name=l24 lab=VSS}
T {matches M1} 70 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=M6 L=1.5 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l27 lab=STAGE1}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l28 lab=VDD}
T {40 uA at the current per square of M4, so STAGE1 sits near its balanced level. L=1.5 trades gain for gate load} 1070 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l29 lab=IB2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l31 lab=IB2}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l32 lab=VSS}
T {5 uA diode for IB2} 1070 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=M7 L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 980 150 0 0 {name=l35 lab=IB2}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l36 lab=VSS}
T {eight fingers of the M5 unit sink 40 uA} 1070 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -300 0 0 {name=CC model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -330 0 0 {name=l37 lab=STAGE1}
C {devices/lab_pin.sym} 1900 -270 0 0 {name=l38 lab=ZERO}
T {Miller cap, 4.1 pF, sets a 2 MHz loop crossover} 1940 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -150 0 0 {name=RZ L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -180 0 0 {name=l39 lab=ZERO}
C {devices/lab_pin.sym} 1900 -120 0 0 {name=l40 lab=OUT}
C {devices/lab_pin.sym} 1880 -150 0 0 {name=l41 lab=VSS}
T {nulling resistor, 8.9 kOhm, puts the zero in the left half plane} 1930 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 50 0 0 {name=CF model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 20 0 0 {name=l42 lab=FB}
C {devices/lab_pin.sym} 1900 80 0 0 {name=l43 lab=OUT}
T {Cf 0.65 pF for Rf*Cf = 0.3 us. Bottom plate on OUT keeps its parasitic off DN} 1940 20 0 0 0.2 0.2 {}
T {Rf, 22 units of 20.9 kOhm (459 kOhm)} -420 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 380 0 0 {name=RF1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 350 0 0 {name=l44 lab=OUT}
C {devices/lab_pin.sym} -300 410 0 0 {name=l45 lab=RF1}
C {devices/lab_pin.sym} -320 380 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 380 0 0 {name=RF2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 350 0 0 {name=l47 lab=RF1}
C {devices/lab_pin.sym} -200 410 0 0 {name=l48 lab=RF2}
C {devices/lab_pin.sym} -220 380 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 380 0 0 {name=RF3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 350 0 0 {name=l50 lab=RF2}
C {devices/lab_pin.sym} -100 410 0 0 {name=l51 lab=RF3}
C {devices/lab_pin.sym} -120 380 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 380 0 0 {name=RF4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 350 0 0 {name=l53 lab=RF3}
C {devices/lab_pin.sym} 0 410 0 0 {name=l54 lab=RF4}
C {devices/lab_pin.sym} -20 380 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 380 0 0 {name=RF5 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 350 0 0 {name=l56 lab=RF4}
C {devices/lab_pin.sym} 100 410 0 0 {name=l57 lab=RF5}
C {devices/lab_pin.sym} 80 380 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 380 0 0 {name=RF6 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 350 0 0 {name=l59 lab=RF5}
C {devices/lab_pin.sym} 200 410 0 0 {name=l60 lab=RF6}
C {devices/lab_pin.sym} 180 380 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 380 0 0 {name=RF7 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 350 0 0 {name=l62 lab=RF6}
C {devices/lab_pin.sym} 300 410 0 0 {name=l63 lab=RF7}
C {devices/lab_pin.sym} 280 380 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 380 0 0 {name=RF8 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 350 0 0 {name=l65 lab=RF7}
C {devices/lab_pin.sym} 400 410 0 0 {name=l66 lab=RF8}
C {devices/lab_pin.sym} 380 380 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 380 0 0 {name=RF9 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 350 0 0 {name=l68 lab=RF8}
C {devices/lab_pin.sym} 500 410 0 0 {name=l69 lab=RF9}
C {devices/lab_pin.sym} 480 380 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 380 0 0 {name=RF10 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 350 0 0 {name=l71 lab=RF9}
C {devices/lab_pin.sym} 600 410 0 0 {name=l72 lab=RF10}
C {devices/lab_pin.sym} 580 380 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 380 0 0 {name=RF11 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 350 0 0 {name=l74 lab=RF10}
C {devices/lab_pin.sym} 700 410 0 0 {name=l75 lab=RF11}
C {devices/lab_pin.sym} 680 380 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 380 0 0 {name=RF12 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 350 0 0 {name=l77 lab=RF11}
C {devices/lab_pin.sym} 800 410 0 0 {name=l78 lab=RF12}
C {devices/lab_pin.sym} 780 380 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 380 0 0 {name=RF13 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 350 0 0 {name=l80 lab=RF12}
C {devices/lab_pin.sym} 900 410 0 0 {name=l81 lab=RF13}
C {devices/lab_pin.sym} 880 380 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 380 0 0 {name=RF14 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l83 lab=RF13}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l84 lab=RF14}
C {devices/lab_pin.sym} 980 380 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 380 0 0 {name=RF15 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l86 lab=RF14}
C {devices/lab_pin.sym} 1100 410 0 0 {name=l87 lab=RF15}
C {devices/lab_pin.sym} 1080 380 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 380 0 0 {name=RF16 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l89 lab=RF15}
C {devices/lab_pin.sym} 1200 410 0 0 {name=l90 lab=RF16}
C {devices/lab_pin.sym} 1180 380 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 380 0 0 {name=RF17 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 350 0 0 {name=l92 lab=RF16}
C {devices/lab_pin.sym} 1300 410 0 0 {name=l93 lab=RF17}
C {devices/lab_pin.sym} 1280 380 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 380 0 0 {name=RF18 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 350 0 0 {name=l95 lab=RF17}
C {devices/lab_pin.sym} 1400 410 0 0 {name=l96 lab=RF18}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 380 0 0 {name=RF19 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 350 0 0 {name=l98 lab=RF18}
C {devices/lab_pin.sym} 1500 410 0 0 {name=l99 lab=RF19}
C {devices/lab_pin.sym} 1480 380 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 380 0 0 {name=RF20 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l101 lab=RF19}
C {devices/lab_pin.sym} 1600 410 0 0 {name=l102 lab=RF20}
C {devices/lab_pin.sym} 1580 380 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 380 0 0 {name=RF21 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 350 0 0 {name=l104 lab=RF20}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l105 lab=RF21}
C {devices/lab_pin.sym} 1680 380 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 380 0 0 {name=RF22 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 350 0 0 {name=l107 lab=RF21}
C {devices/lab_pin.sym} 1800 410 0 0 {name=l108 lab=FB}
C {devices/lab_pin.sym} 1780 380 0 0 {name=l109 lab=VSS}
