v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LVT TRANSMISSION GATE} -160 -220 0 0 0.4 0.4 {}
T {For the switches near VDD/2, which standard devices leave nearly off at ss, -40 C} -160 -170 0 0 0.2 0.2 {}
T {W = 3 um: carries the switch up to 0.8 V at ss, -40 C} -160 120 0 0 0.2 0.2 {}
T {L = 0.35 um is the kit minimum for the lvt pfet} 300 120 0 0 0.2 0.2 {}
T {W = 6 um a finger: peak 4.1 kOhm near 0.8 V at ss, -40 C, 1.62 V} 300 140 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 1 {name=M2 L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/iopin.sym} -120 -80 2 0 {name=p1 lab=a}
C {devices/iopin.sym} 520 80 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -120 0 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 520 0 0 1 {name=p4 lab=enb}
C {devices/iopin.sym} 260 0 2 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 140 0 0 0 {name=p6 lab=VSS}
