v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SENSE AND REFRESH CAPACITORS, P SIDE} -420 -820 0 0 0.4 0.4 {}
T {SENSE AND REFRESH CAPACITORS, N SIDE} 1480 -820 0 0 0.4 0.4 {}
T {sense, 4 units of 0.125 pF} 160 -680 0 0 0.2 0.2 {}
T {passes a third of the output CM to cmctrl} 160 -660 0 0 0.2 0.2 {}
T {refresh, 3 units: a CM error shrinks} 30 -370 0 0 0.2 0.2 {}
T {by 4/7 each cycle} 30 -350 0 0 0.2 0.2 {}
T {minimum lvt switches: the charge they inject} -420 -100 0 0 0.2 0.2 {}
T {into cmctrl shifts the output CM} -420 -80 0 0 0.2 0.2 {}
N 0 -600 320 -600 {}
N 380 -600 700 -600 {}
N 700 -600 1100 -600 {}
N 0 -300 160 -300 {}
N 160 -300 320 -300 {}
N 380 -300 540 -300 {}
N 540 -300 700 -300 {}
N -180 -510 -180 -480 {}
N -180 -510 0 -510 {}
N 0 -510 180 -510 {}
N 180 -510 180 -480 {}
N -180 -420 -180 -390 {}
N -180 -390 0 -390 {}
N 0 -390 180 -390 {}
N 180 -420 180 -390 {}
N -180 -450 -60 -450 {}
N 60 -450 180 -450 {}
N -280 -450 -220 -450 {}
N 220 -450 280 -450 {}
N 0 -600 0 -510 {}
N 0 -390 0 -300 {}
N 520 -510 520 -480 {}
N 520 -510 700 -510 {}
N 700 -510 880 -510 {}
N 880 -510 880 -480 {}
N 520 -420 520 -390 {}
N 520 -390 700 -390 {}
N 700 -390 880 -390 {}
N 880 -420 880 -390 {}
N 520 -450 640 -450 {}
N 760 -450 880 -450 {}
N 420 -450 480 -450 {}
N 920 -450 980 -450 {}
N 700 -600 700 -510 {}
N 700 -390 700 -300 {}
N -180 -210 -180 -180 {}
N -180 -210 0 -210 {}
N 0 -210 180 -210 {}
N 180 -210 180 -180 {}
N -180 -120 -180 -90 {}
N -180 -90 0 -90 {}
N 0 -90 180 -90 {}
N 180 -120 180 -90 {}
N -180 -150 -60 -150 {}
N 60 -150 180 -150 {}
N -280 -150 -220 -150 {}
N 220 -150 280 -150 {}
N 0 -300 0 -210 {}
N 0 -90 0 0 {}
N 520 -210 520 -180 {}
N 520 -210 700 -210 {}
N 700 -210 880 -210 {}
N 880 -210 880 -180 {}
N 520 -120 520 -90 {}
N 520 -90 700 -90 {}
N 700 -90 880 -90 {}
N 880 -120 880 -90 {}
N 520 -150 640 -150 {}
N 760 -150 880 -150 {}
N 420 -150 480 -150 {}
N 920 -150 980 -150 {}
N 700 -300 700 -210 {}
N 700 -90 700 0 {}
N 1880 -600 2200 -600 {}
N 1500 -600 1820 -600 {}
N 1100 -600 1500 -600 {}
N 2040 -300 2200 -300 {}
N 1880 -300 2040 -300 {}
N 1660 -300 1820 -300 {}
N 1500 -300 1660 -300 {}
N 2380 -510 2380 -480 {}
N 2200 -510 2380 -510 {}
N 2020 -510 2200 -510 {}
N 2020 -510 2020 -480 {}
N 2380 -420 2380 -390 {}
N 2200 -390 2380 -390 {}
N 2020 -390 2200 -390 {}
N 2020 -420 2020 -390 {}
N 2260 -450 2380 -450 {}
N 2020 -450 2140 -450 {}
N 2420 -450 2480 -450 {}
N 1920 -450 1980 -450 {}
N 2200 -600 2200 -510 {}
N 2200 -390 2200 -300 {}
N 1680 -510 1680 -480 {}
N 1500 -510 1680 -510 {}
N 1320 -510 1500 -510 {}
N 1320 -510 1320 -480 {}
N 1680 -420 1680 -390 {}
N 1500 -390 1680 -390 {}
N 1320 -390 1500 -390 {}
N 1320 -420 1320 -390 {}
N 1560 -450 1680 -450 {}
N 1320 -450 1440 -450 {}
N 1720 -450 1780 -450 {}
N 1220 -450 1280 -450 {}
N 1500 -600 1500 -510 {}
N 1500 -390 1500 -300 {}
N 2380 -210 2380 -180 {}
N 2200 -210 2380 -210 {}
N 2020 -210 2200 -210 {}
N 2020 -210 2020 -180 {}
N 2380 -120 2380 -90 {}
N 2200 -90 2380 -90 {}
N 2020 -90 2200 -90 {}
N 2020 -120 2020 -90 {}
N 2260 -150 2380 -150 {}
N 2020 -150 2140 -150 {}
N 2420 -150 2480 -150 {}
N 1920 -150 1980 -150 {}
N 2200 -300 2200 -210 {}
N 2200 -90 2200 0 {}
N 1680 -210 1680 -180 {}
N 1500 -210 1680 -210 {}
N 1320 -210 1500 -210 {}
N 1320 -210 1320 -180 {}
N 1680 -120 1680 -90 {}
N 1500 -90 1680 -90 {}
N 1320 -90 1500 -90 {}
N 1320 -120 1320 -90 {}
N 1560 -150 1680 -150 {}
N 1320 -150 1440 -150 {}
N 1720 -150 1780 -150 {}
N 1220 -150 1280 -150 {}
N 1500 -300 1500 -210 {}
N 1500 -90 1500 0 {}
N 1100 -700 1100 -600 {}
N 1100 -700 1200 -700 {}
N -400 -600 0 -600 {}
N 2200 -600 2600 -600 {}
N -100 0 0 0 {}
N 600 0 700 0 {}
N 2200 0 2300 0 {}
N 1500 0 1600 0 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -600 1 0 {name=CCP model=cap_mim_m3_1 W=7.75 L=7.75 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -300 1 0 {name=CSP model=cap_mim_m3_1 W=7.75 L=7.75 MF=3 spiceprefix=X}
C {devices/lab_wire.sym} 160 -300 0 0 {name=l1 sig_type=std_logic lab=botp}
C {devices/lab_wire.sym} 540 -300 2 0 {name=l2 sig_type=std_logic lab=topp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -150 0 0 {name=S1PN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -150 0 1 {name=S1PP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -60 -450 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -450 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -450 0 0 {name=l5 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 280 -450 2 0 {name=l6 sig_type=std_logic lab=p2b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -150 0 0 {name=S2PN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -150 0 1 {name=S2PP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 -450 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -450 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l9 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 980 -450 2 0 {name=l10 sig_type=std_logic lab=p2b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -450 2 1 {name=S3PN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -450 2 0 {name=S3PP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -60 -150 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -150 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -150 0 0 {name=l13 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 280 -150 2 0 {name=l14 sig_type=std_logic lab=p1b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -450 2 1 {name=S4PN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -450 2 0 {name=S4PP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 -150 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -150 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l17 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 980 -150 2 0 {name=l18 sig_type=std_logic lab=p1b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 -600 3 0 {name=CCN model=cap_mim_m3_1 W=7.75 L=7.75 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 -300 3 0 {name=CSN model=cap_mim_m3_1 W=7.75 L=7.75 MF=3 spiceprefix=X}
C {devices/lab_wire.sym} 2040 -300 2 0 {name=l19 sig_type=std_logic lab=botn}
C {devices/lab_wire.sym} 1660 -300 0 0 {name=l20 sig_type=std_logic lab=topn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -150 0 1 {name=S1NN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -150 0 0 {name=S1NP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 -450 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2140 -450 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 -450 2 0 {name=l23 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1920 -450 0 0 {name=l24 sig_type=std_logic lab=p2b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -150 0 1 {name=S2NN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -150 0 0 {name=S2NP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1560 -450 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -450 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -450 2 0 {name=l27 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l28 sig_type=std_logic lab=p2b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -450 2 0 {name=S3NN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -450 2 1 {name=S3NP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 -150 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2140 -150 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 -150 2 0 {name=l31 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=l32 sig_type=std_logic lab=p1b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -450 2 0 {name=S4NN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -450 2 1 {name=S4NP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1560 -150 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -150 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -150 2 0 {name=l35 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l36 sig_type=std_logic lab=p1b}
C {devices/iopin.sym} -400 -600 2 0 {name=p1 lab=outp}
C {devices/iopin.sym} 2600 -600 0 0 {name=p2 lab=outn}
C {devices/opin.sym} 1200 -700 0 0 {name=p3 lab=cmctrl}
C {devices/ipin.sym} -100 0 0 0 {name=p4 lab=VCMO}
C {devices/ipin.sym} 600 0 0 0 {name=p5 lab=biasref}
C {devices/ipin.sym} -400 -760 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -400 -740 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} -400 -720 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -400 -700 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} -300 -760 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -300 -740 0 0 {name=p11 lab=VSS}
C {devices/lab_pin.sym} 2300 0 2 0 {name=l37 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 1600 0 2 0 {name=l38 sig_type=std_logic lab=biasref}
