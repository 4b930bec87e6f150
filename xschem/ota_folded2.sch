v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FOLDING SINKS AND CASCODES, N SIDE} -120 -760 0 0 0.4 0.4 {}
T {TAIL AND INPUT PAIR} 560 -760 0 0 0.4 0.4 {}
T {FOLDING SINKS AND CASCODES, P SIDE} 1220 -760 0 0 0.4 0.4 {}
T {20 uA, one fifth of the OTA1 tail} 900 -600 0 0 0.2 0.2 {}
T {same L and finger width as the vbp replica} 900 -580 0 0 0.2 0.2 {}
T {lvt pair, 10 uA each: gm 0.11 mS at tt} 610 -370 0 0 0.2 0.2 {}
T {offset is shaped by the first integrator, so the pair is small} 610 -350 0 0 0.2 0.2 {}
T {10 uA, same unit as the tail} 1800 -580 0 0 0.2 0.2 {}
T {10 uA, same density as OTA1 and the replica} 1800 -460 0 0 0.2 0.2 {}
T {10 uA, same density as OTA1 and the replica} 1800 -340 0 0 0.2 0.2 {}
T {fixed 12.9 uA on vbn: 12.5 of the 20 uA sink and most of the tail's excess} 1800 -160 0 0 0.2 0.2 {}
T {CMFB share of the sink, 7.5 uA} 960 -180 0 0 0.2 0.2 {}
N 800 -590 800 -560 {}
N 800 -530 800 -480 {}
N 580 -480 580 -450 {}
N 580 -480 700 -480 {}
N 700 -480 800 -480 {}
N 800 -480 1020 -480 {}
N 1020 -480 1020 -450 {}
N 580 -450 580 -420 {}
N 1020 -450 1020 -420 {}
N 700 -560 760 -560 {}
N 460 -420 540 -420 {}
N 1060 -420 1140 -420 {}
N 20 -590 20 -560 {}
N 20 -530 20 -500 {}
N 20 -500 20 -470 {}
N 20 -410 20 -380 {}
N 20 -380 20 -350 {}
N -120 -380 20 -380 {}
N 20 -290 20 -220 {}
N 20 -220 20 -170 {}
N 20 -140 20 -110 {}
N 320 -140 320 -110 {}
N 320 -220 320 -170 {}
N 20 -440 140 -440 {}
N 20 -320 140 -320 {}
N -120 -560 -20 -560 {}
N -120 -440 -20 -440 {}
N -120 -320 -20 -320 {}
N -120 -140 -20 -140 {}
N 220 -140 280 -140 {}
N 1580 -590 1580 -560 {}
N 1580 -530 1580 -500 {}
N 1580 -500 1580 -470 {}
N 1580 -410 1580 -380 {}
N 1580 -380 1580 -350 {}
N 1580 -380 1720 -380 {}
N 1580 -290 1580 -220 {}
N 1580 -220 1580 -170 {}
N 1580 -140 1580 -110 {}
N 1280 -140 1280 -110 {}
N 1280 -220 1280 -170 {}
N 1460 -440 1580 -440 {}
N 1460 -320 1580 -320 {}
N 1620 -560 1720 -560 {}
N 1620 -440 1720 -440 {}
N 1620 -320 1720 -320 {}
N 1620 -140 1720 -140 {}
N 1320 -140 1380 -140 {}
N 20 -220 320 -220 {}
N 320 -220 440 -220 {}
N 440 -220 580 -220 {}
N 580 -390 580 -220 {}
N 1020 -390 1020 -220 {}
N 1020 -220 1160 -220 {}
N 1160 -220 1280 -220 {}
N 1280 -220 1580 -220 {}
N -120 -640 20 -640 {}
N 20 -640 800 -640 {}
N 800 -640 1580 -640 {}
N 20 -640 20 -590 {}
N 800 -640 800 -590 {}
N 1580 -640 1580 -590 {}
N -120 -60 20 -60 {}
N 20 -60 320 -60 {}
N 320 -60 1280 -60 {}
N 1280 -60 1580 -60 {}
N 20 -110 20 -60 {}
N 320 -110 320 -60 {}
N 1280 -110 1280 -60 {}
N 1580 -110 1580 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -560 0 0 {name=MT L=3 W=90 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -420 0 0 {name=M1 L=1 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -420 0 1 {name=M2 L=1 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 700 -480 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 700 -560 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -560 0 1 {name=MPP L=3 W=45 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -440 0 1 {name=MPCP L=1 W=60 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -320 0 1 {name=MNCP L=1 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -140 0 1 {name=MSFP L=3 W=58.25 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -140 0 1 {name=MSCP L=3 W=33.75 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 20 -500 0 0 {name=l3 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 140 -440 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -320 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MPN L=3 W=45 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MPCN L=1 W=60 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=MNCN L=1 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MSFN L=3 W=58.25 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=MSCN L=3 W=33.75 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1580 -500 2 0 {name=l6 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 1460 -440 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 -320 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 440 -220 0 0 {name=l9 sig_type=std_logic lab=foldn}
C {devices/lab_wire.sym} 1160 -220 2 0 {name=l10 sig_type=std_logic lab=foldp}
C {devices/ipin.sym} 460 -420 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 1140 -420 0 1 {name=p2 lab=inn}
C {devices/opin.sym} 1720 -380 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -120 -380 2 0 {name=p4 lab=outn}
C {devices/ipin.sym} 220 -140 0 0 {name=p5 lab=cmctrl}
C {devices/ipin.sym} -120 -560 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -120 -440 0 0 {name=p7 lab=vbpc}
C {devices/ipin.sym} -120 -320 0 0 {name=p8 lab=vbnc}
C {devices/ipin.sym} -120 -140 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} -120 -640 2 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -120 -60 2 0 {name=p11 lab=VSS}
C {devices/lab_pin.sym} 1380 -140 2 0 {name=l11 sig_type=std_logic lab=cmctrl}
C {devices/lab_pin.sym} 1720 -560 2 0 {name=l12 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1720 -440 2 0 {name=l13 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1720 -320 2 0 {name=l14 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1720 -140 2 0 {name=l15 sig_type=std_logic lab=vbn}
