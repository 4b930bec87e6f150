v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRANSMISSION GATE} -160 -220 0 0 0.4 0.4 {}
T {8 fingers of the 2 um unit switch} -160 120 0 0 0.2 0.2 {}
T {W as the nfet, so the gate feedthrough cancels} 300 120 0 0 0.2 0.2 {}
N -120 -80 20 -80 {}
N 20 -80 380 -80 {}
N 20 -80 20 -30 {}
N 380 -80 380 -30 {}
N 20 80 380 80 {}
N 380 80 520 80 {}
N 20 30 20 80 {}
N 380 30 380 80 {}
N -120 0 -20 0 {}
N 420 0 520 0 {}
N 20 0 140 0 {}
N 260 0 380 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 1 {name=M2 L=0.15 W=16 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/iopin.sym} -120 -80 2 0 {name=p1 lab=a}
C {devices/iopin.sym} 520 80 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -120 0 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 520 0 0 1 {name=p4 lab=enb}
C {devices/iopin.sym} 260 0 2 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 140 0 0 0 {name=p6 lab=VSS}
