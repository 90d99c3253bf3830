v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INP side drives the inverter, so OUT is high for INP > INN} -400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=3 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=STAGE}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input pair, W*L = 120 um^2 for about 0.5 mV offset sigma, W/L = 13 for low VGS and tail headroom} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=3 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=MIRROR}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=IB}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M3 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l10 lab=MIRROR}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l11 lab=STAGE}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l12 lab=VDD}
T {lvt mirror load, W*L = 32 um^2. The inputs sit at VREF, one lvt VSG below VDD, so a standard-VT diode here would push the pair into triode at ff_85C_1v71; at under half the current density of the ot_load diode its VSG stays below VREF's} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M4 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l14 lab=MIRROR}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l15 lab=MIRROR}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 lab=STAGE}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l20 lab=VDD}
T {inverter with its threshold near the lvt mirror's level, so STAGE trips where the pair is balanced (trip within 0.5 mV at every corner); STAGE falls only to the tail node, and the long nfet limits crossover current} 660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=STAGE}
C {devices/lab_pin.sym} 620 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l24 lab=VSS}
C {devices/iopin.sym} -400 -400 0 0 {name=p25 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p26 lab=VSS}
C {devices/ipin.sym} -400 -360 0 0 {name=p27 lab=INP}
C {devices/ipin.sym} -400 -340 0 0 {name=p28 lab=INN}
C {devices/iopin.sym} -400 -320 0 0 {name=p29 lab=IB}
C {devices/opin.sym} -400 -300 0 0 {name=p30 lab=OUT}
