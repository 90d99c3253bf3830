v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Orthem transducer load mirror} -300 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=DR}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=DN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=DR}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 lab=DR}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 lab=VDD}
T {diode, lvt, W*L=100: VSG 0.88V at 9.1u ss_0C} 80 -20 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=DR}
C {devices/lab_pin.sym} 420 30 0 1 {name=l10 lab=DN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l11 lab=VDD}
T {output, same as M1} 480 -20 0 0 0.16 0.16 {}
