v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/cells/tgate.tcl, do not edit} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W = 3 um: carries the switch up to 0.8 V at ss, -40 C} 60 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=VDD}
T {L = 0.35 um is the kit minimum for the lvt pfet} 660 -20 0 0 0.18 0.18 {}
T {W = 6 um a finger: peak 4.1 kOhm near 0.8 V at ss, -40 C, 1.62 V} 660 -4 0 0 0.18 0.18 {}
