v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PRECHARGE} -560 -520 0 0 0.4 0.4 {}
T {TAIL, PAIR AND CROSS-COUPLED STAGE} -60 -520 0 0 0.4 0.4 {}
T {PRECHARGE} 620 -520 0 0 0.4 0.4 {}
T {BUFFERS AND OUTPUT LATCH} 1100 -520 0 0 0.4 0.4 {}
T {tail 4/0.15: about 0.3 mA peak, only while deciding} 330 130 0 0 0.2 0.2 {}
T {lvt pair 4/0.3: enough overdrive at 0.81 V common mode at ss, -40 C,} -600 60 0 0 0.2 0.2 {}
T {and an offset sigma near 3 mV} -600 80 0 0 0.2 0.2 {}
T {precharge of every internal node, so no decision is remembered} -560 -480 0 0 0.2 0.2 {}
T {two inverters a side keep the latch state off out_a and out_b,} 1100 -480 0 0 0.2 0.2 {}
T {because a NAND input loaded by its own state gave hysteresis} 1100 -460 0 0 0.2 0.2 {}
T {NAND SR latch: set_b low sets y, reset_b low resets it, both high holds} 1760 40 0 0 0.2 0.2 {}
N 0 10 0 60 {}
N 0 60 100 60 {}
N 100 60 200 60 {}
N 200 60 400 60 {}
N 400 10 400 60 {}
N 200 60 200 90 {}
N 200 120 200 150 {}
N 200 150 200 200 {}
N 0 -20 120 -20 {}
N 280 -20 400 -20 {}
N 0 -350 0 -320 {}
N 0 -400 0 -350 {}
N 400 -350 400 -320 {}
N 400 -400 400 -350 {}
N -120 -160 0 -160 {}
N 400 -160 520 -160 {}
N 0 -130 0 -80 {}
N 0 -80 0 -50 {}
N 400 -130 400 -80 {}
N 400 -80 400 -50 {}
N 0 -290 0 -250 {}
N 0 -250 0 -190 {}
N 400 -290 400 -210 {}
N 400 -210 400 -190 {}
N 40 -320 40 -210 {}
N 40 -210 40 -160 {}
N 360 -320 360 -250 {}
N 360 -250 360 -160 {}
N 40 -210 400 -210 {}
N 0 -250 360 -250 {}
N -240 -350 -240 -320 {}
N -240 -400 -240 -350 {}
N 640 -350 640 -320 {}
N 640 -400 640 -350 {}
N -480 -350 -480 -320 {}
N -480 -400 -480 -350 {}
N 880 -350 880 -320 {}
N 880 -400 880 -350 {}
N -240 -290 -240 -250 {}
N -240 -250 -120 -250 {}
N -120 -250 0 -250 {}
N 640 -290 640 -210 {}
N 520 -210 640 -210 {}
N 400 -210 520 -210 {}
N -480 -290 -480 -80 {}
N -480 -80 -240 -80 {}
N -240 -80 0 -80 {}
N 880 -290 880 -80 {}
N 640 -80 880 -80 {}
N 400 -80 640 -80 {}
N -340 -320 -280 -320 {}
N -580 -320 -520 -320 {}
N 680 -320 740 -320 {}
N 920 -320 980 -320 {}
N 1200 -350 1200 -320 {}
N 1200 -400 1200 -350 {}
N 1200 -160 1200 -130 {}
N 1200 -130 1200 200 {}
N 1160 -320 1160 -240 {}
N 1160 -240 1160 -160 {}
N 1200 -290 1200 -240 {}
N 1200 -240 1200 -190 {}
N 1100 -240 1160 -240 {}
N 1200 -240 1300 -240 {}
N 1300 -240 1360 -240 {}
N 1400 -350 1400 -320 {}
N 1400 -400 1400 -350 {}
N 1400 -160 1400 -130 {}
N 1400 -130 1400 200 {}
N 1360 -320 1360 -240 {}
N 1360 -240 1360 -160 {}
N 1400 -290 1400 -240 {}
N 1400 -240 1400 -190 {}
N 1400 -240 1540 -240 {}
N 1540 -240 1660 -240 {}
N 1700 -350 1700 -320 {}
N 1700 -400 1700 -350 {}
N 1960 -350 1960 -320 {}
N 1960 -400 1960 -350 {}
N 1700 -20 1700 10 {}
N 1700 10 1700 200 {}
N 1700 -160 1820 -160 {}
N 1660 -320 1660 -240 {}
N 1660 -240 1660 -160 {}
N 1700 -290 1700 -250 {}
N 1700 -250 1700 -190 {}
N 1700 -250 1960 -250 {}
N 1960 -290 1960 -250 {}
N 1960 -250 2040 -250 {}
N 1700 -130 1700 -90 {}
N 1700 -90 1700 -50 {}
N 1860 -320 1920 -320 {}
N 1600 -20 1660 -20 {}
N 2300 -350 2300 -320 {}
N 2300 -400 2300 -350 {}
N 2300 -160 2300 -130 {}
N 2300 -130 2300 200 {}
N 2260 -320 2260 -240 {}
N 2260 -240 2260 -160 {}
N 2300 -290 2300 -240 {}
N 2300 -240 2300 -190 {}
N 2200 -240 2260 -240 {}
N 2300 -240 2400 -240 {}
N 2400 -240 2460 -240 {}
N 2500 -350 2500 -320 {}
N 2500 -400 2500 -350 {}
N 2500 -160 2500 -130 {}
N 2500 -130 2500 200 {}
N 2460 -320 2460 -240 {}
N 2460 -240 2460 -160 {}
N 2500 -290 2500 -240 {}
N 2500 -240 2500 -190 {}
N 2500 -240 2640 -240 {}
N 2640 -240 2760 -240 {}
N 2800 -350 2800 -320 {}
N 2800 -400 2800 -350 {}
N 3060 -350 3060 -320 {}
N 3060 -400 3060 -350 {}
N 2800 -20 2800 10 {}
N 2800 10 2800 200 {}
N 2800 -160 2920 -160 {}
N 2760 -320 2760 -240 {}
N 2760 -240 2760 -160 {}
N 2800 -290 2800 -250 {}
N 2800 -250 2800 -190 {}
N 2800 -250 3060 -250 {}
N 3060 -290 3060 -250 {}
N 3060 -250 3140 -250 {}
N 2800 -130 2800 -90 {}
N 2800 -90 2800 -50 {}
N 2960 -320 3020 -320 {}
N 2700 -20 2760 -20 {}
N -600 -400 -480 -400 {}
N -480 -400 -240 -400 {}
N -240 -400 0 -400 {}
N 0 -400 400 -400 {}
N 400 -400 640 -400 {}
N 640 -400 880 -400 {}
N 880 -400 1200 -400 {}
N 1200 -400 1400 -400 {}
N 1400 -400 1700 -400 {}
N 1700 -400 1960 -400 {}
N 1960 -400 2300 -400 {}
N 2300 -400 2500 -400 {}
N 2500 -400 2800 -400 {}
N 2800 -400 3060 -400 {}
N -600 200 200 200 {}
N 200 200 1200 200 {}
N 1200 200 1400 200 {}
N 1400 200 1700 200 {}
N 1700 200 2300 200 {}
N 2300 200 2500 200 {}
N 2500 200 2800 200 {}
N -120 -20 -40 -20 {}
N 440 -20 520 -20 {}
N 80 120 160 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 120 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -20 0 0 {name=M2 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -20 0 1 {name=M3 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 100 60 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 -20 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 20 -160 0 1 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -160 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 -320 0 1 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -320 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -160 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -160 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -120 -250 0 0 {name=l6 sig_type=std_logic lab=out_a}
C {devices/lab_wire.sym} 520 -210 2 0 {name=l7 sig_type=std_logic lab=out_b}
C {devices/lab_wire.sym} -240 -80 0 0 {name=l8 sig_type=std_logic lab=drain_a}
C {devices/lab_wire.sym} 640 -80 2 0 {name=l9 sig_type=std_logic lab=drain_b}
C {sky130_fd_pr/pfet_01v8.sym} -260 -320 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 -320 0 1 {name=M9 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -500 -320 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -320 0 1 {name=M11 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 -320 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -580 -320 0 0 {name=l11 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 740 -320 2 0 {name=l12 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 980 -320 2 0 {name=l13 sig_type=std_logic lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -320 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -160 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -240 0 0 {name=l14 sig_type=std_logic lab=out_a}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -320 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -160 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1540 -240 0 0 {name=l15 sig_type=std_logic lab=set_b}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -320 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -160 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -320 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -160 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -160 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1700 -90 0 0 {name=l17 sig_type=std_logic lab=stack_y}
C {devices/lab_pin.sym} 1860 -320 0 0 {name=l18 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1600 -20 0 0 {name=l19 sig_type=std_logic lab=yb}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -320 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -320 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -240 0 0 {name=l20 sig_type=std_logic lab=out_b}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -160 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -20 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 2640 -240 0 0 {name=l21 sig_type=std_logic lab=reset_b}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -320 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3040 -320 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -160 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -20 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -160 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2800 -90 0 0 {name=l23 sig_type=std_logic lab=stack_yb}
C {devices/lab_pin.sym} 2960 -320 0 0 {name=l24 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2700 -20 0 0 {name=l25 sig_type=std_logic lab=y}
C {devices/lab_wire.sym} 1300 -240 0 0 {name=l26 sig_type=std_logic lab=set_a}
C {devices/lab_wire.sym} 2400 -240 0 0 {name=l27 sig_type=std_logic lab=reset_a}
C {devices/ipin.sym} -120 -20 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 520 -20 0 1 {name=p2 lab=inn}
C {devices/ipin.sym} 80 120 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 2040 -250 0 0 {name=p4 lab=y}
C {devices/opin.sym} 3140 -250 0 0 {name=p5 lab=yb}
C {devices/iopin.sym} -600 -400 2 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 200 2 0 {name=p7 lab=VSS}
