v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W/L = 1000 at 5 uA keeps the device in deep weak inversion (gm/Id ~ 26 /V at tt), where alpha peaks} 60 -80 0 0 0.2 0.2 {}
T {W*L = 360 um^2 for matching and flicker; 30 fingers of 20 um} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.6 W=600 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p1 lab=D}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=p3 lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=p4 lab=B}
C {devices/iopin.sym} -200 -100 0 0 {name=p5 lab=D}
C {devices/ipin.sym} -200 -80 0 0 {name=p6 lab=G}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=S}
C {devices/iopin.sym} -200 -40 0 0 {name=p8 lab=B}
