v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/cells/trim_array.tcl, do not edit} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=sp}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=sn}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=TRIMP}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=TRIMN}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=VREFMID}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=p2b}
C {devices/ipin.sym} -400 -420 0 0 {name=p10 lab=tpos4}
C {devices/ipin.sym} -400 -400 0 0 {name=p11 lab=tpos3}
C {devices/ipin.sym} -400 -380 0 0 {name=p12 lab=tpos2}
C {devices/ipin.sym} -400 -360 0 0 {name=p13 lab=tpos1}
C {devices/ipin.sym} -400 -340 0 0 {name=p14 lab=tpos0}
C {devices/ipin.sym} -400 -320 0 0 {name=p15 lab=tposb4}
C {devices/ipin.sym} -400 -300 0 0 {name=p16 lab=tposb3}
C {devices/ipin.sym} -400 -280 0 0 {name=p17 lab=tposb2}
C {devices/ipin.sym} -400 -260 0 0 {name=p18 lab=tposb1}
C {devices/ipin.sym} -400 -240 0 0 {name=p19 lab=tposb0}
C {devices/ipin.sym} -400 -220 0 0 {name=p20 lab=tneg4}
C {devices/ipin.sym} -400 -200 0 0 {name=p21 lab=tneg3}
C {devices/ipin.sym} -400 -180 0 0 {name=p22 lab=tneg2}
C {devices/ipin.sym} -400 -160 0 0 {name=p23 lab=tneg1}
C {devices/ipin.sym} -400 -140 0 0 {name=p24 lab=tneg0}
C {devices/ipin.sym} -400 -120 0 0 {name=p25 lab=tnegb4}
C {devices/ipin.sym} -400 -100 0 0 {name=p26 lab=tnegb3}
C {devices/ipin.sym} -400 -80 0 0 {name=p27 lab=tnegb2}
C {devices/ipin.sym} -400 -60 0 0 {name=p28 lab=tnegb1}
C {devices/ipin.sym} -400 -40 0 0 {name=p29 lab=tnegb0}
C {devices/ipin.sym} -400 -20 0 0 {name=p30 lab=tmid4}
C {devices/ipin.sym} -400 0 0 0 {name=p31 lab=tmid3}
C {devices/ipin.sym} -400 20 0 0 {name=p32 lab=tmid2}
C {devices/ipin.sym} -400 40 0 0 {name=p33 lab=tmid1}
C {devices/ipin.sym} -400 60 0 0 {name=p34 lab=tmid0}
C {devices/ipin.sym} -400 80 0 0 {name=p35 lab=tmidb4}
C {devices/ipin.sym} -400 100 0 0 {name=p36 lab=tmidb3}
C {devices/ipin.sym} -400 120 0 0 {name=p37 lab=tmidb2}
C {devices/ipin.sym} -400 140 0 0 {name=p38 lab=tmidb1}
C {devices/ipin.sym} -400 160 0 0 {name=p39 lab=tmidb0}
C {devices/iopin.sym} -400 180 0 0 {name=p40 lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p41 lab=VSS}
T {side p: every top plate follows Cs1 at every code, so the sampled OTA offset is the same at every code} 0 -80 0 0 0.2 0.2 {}
C {tgate.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=top_p}
C {devices/lab_pin.sym} 80 20 0 0 {name=l2 lab=VREFMID}
C {devices/lab_pin.sym} -80 0 0 0 {name=l3 lab=p1}
C {devices/lab_pin.sym} -80 20 0 0 {name=l4 lab=p1b}
C {devices/lab_pin.sym} 80 40 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 80 60 0 0 {name=l6 lab=VSS}
C {tgate.sym} 250 0 0 0 {name=x2}
C {devices/lab_pin.sym} 330 0 0 0 {name=l7 lab=top_p}
C {devices/lab_pin.sym} 330 20 0 0 {name=l8 lab=sp}
C {devices/lab_pin.sym} 170 0 0 0 {name=l9 lab=p2}
C {devices/lab_pin.sym} 170 20 0 0 {name=l10 lab=p2b}
C {devices/lab_pin.sym} 330 40 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 330 60 0 0 {name=l12 lab=VSS}
T {one unit each: 0.65 pF through 0.7 kOhm at ss, -40 C settles in 3 ns and adds about 5 fF to sp} 0 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l13 lab=top_p}
C {devices/lab_pin.sym} 0 230 0 0 {name=l14 lab=bottom_p0}
T {unit 3.1 um square, the same unit as Cs1 and Ci1, so the step tracks the cap corner} 0 140 0 0 0.2 0.2 {}
T {bit 0: 1 unit, switches of 1 unit finger for about the same settling per group} 80 160 0 0 0.2 0.2 {}
C {tgate.sym} 1100 200 0 0 {name=x3}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l15 lab=bottom_p0}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l16 lab=VREFMID}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l17 lab=tmid0}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l18 lab=tmidb0}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l20 lab=VSS}
C {tgate.sym} 1350 200 0 0 {name=x4}
C {devices/lab_pin.sym} 1430 200 0 0 {name=l21 lab=bottom_p0}
C {devices/lab_pin.sym} 1430 220 0 0 {name=l22 lab=TRIMN}
C {devices/lab_pin.sym} 1270 200 0 0 {name=l23 lab=tpos0}
C {devices/lab_pin.sym} 1270 220 0 0 {name=l24 lab=tposb0}
C {devices/lab_pin.sym} 1430 240 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1430 260 0 0 {name=l26 lab=VSS}
C {tgate.sym} 1600 200 0 0 {name=x5}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l27 lab=bottom_p0}
C {devices/lab_pin.sym} 1680 220 0 0 {name=l28 lab=TRIMP}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l29 lab=tneg0}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l30 lab=tnegb0}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1680 260 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C2 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l33 lab=top_p}
C {devices/lab_pin.sym} 0 430 0 0 {name=l34 lab=bottom_p1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 400 0 0 {name=C3 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 370 0 0 {name=l35 lab=top_p}
C {devices/lab_pin.sym} 60 430 0 0 {name=l36 lab=bottom_p1}
T {bit 1: 2 units, switches of 1 unit finger for about the same settling per group} 140 360 0 0 0.2 0.2 {}
C {tgate.sym} 1100 400 0 0 {name=x6}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l37 lab=bottom_p1}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l38 lab=VREFMID}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l39 lab=tmid1}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l40 lab=tmidb1}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l42 lab=VSS}
C {tgate.sym} 1350 400 0 0 {name=x7}
C {devices/lab_pin.sym} 1430 400 0 0 {name=l43 lab=bottom_p1}
C {devices/lab_pin.sym} 1430 420 0 0 {name=l44 lab=TRIMN}
C {devices/lab_pin.sym} 1270 400 0 0 {name=l45 lab=tpos1}
C {devices/lab_pin.sym} 1270 420 0 0 {name=l46 lab=tposb1}
C {devices/lab_pin.sym} 1430 440 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1430 460 0 0 {name=l48 lab=VSS}
C {tgate.sym} 1600 400 0 0 {name=x8}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l49 lab=bottom_p1}
C {devices/lab_pin.sym} 1680 420 0 0 {name=l50 lab=TRIMP}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l51 lab=tneg1}
C {devices/lab_pin.sym} 1520 420 0 0 {name=l52 lab=tnegb1}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1680 460 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C4 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l55 lab=top_p}
C {devices/lab_pin.sym} 0 630 0 0 {name=l56 lab=bottom_p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 600 0 0 {name=C5 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 570 0 0 {name=l57 lab=top_p}
C {devices/lab_pin.sym} 60 630 0 0 {name=l58 lab=bottom_p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 600 0 0 {name=C6 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 0 {name=l59 lab=top_p}
C {devices/lab_pin.sym} 120 630 0 0 {name=l60 lab=bottom_p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 600 0 0 {name=C7 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 570 0 0 {name=l61 lab=top_p}
C {devices/lab_pin.sym} 180 630 0 0 {name=l62 lab=bottom_p2}
T {bit 2: 4 units, switches of 2 unit fingers for about the same settling per group} 260 560 0 0 0.2 0.2 {}
C {tgate_x2.sym} 1100 600 0 0 {name=x9}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l63 lab=bottom_p2}
C {devices/lab_pin.sym} 1180 620 0 0 {name=l64 lab=VREFMID}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l65 lab=tmid2}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l66 lab=tmidb2}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l68 lab=VSS}
C {tgate_x2.sym} 1350 600 0 0 {name=x10}
C {devices/lab_pin.sym} 1430 600 0 0 {name=l69 lab=bottom_p2}
C {devices/lab_pin.sym} 1430 620 0 0 {name=l70 lab=TRIMN}
C {devices/lab_pin.sym} 1270 600 0 0 {name=l71 lab=tpos2}
C {devices/lab_pin.sym} 1270 620 0 0 {name=l72 lab=tposb2}
C {devices/lab_pin.sym} 1430 640 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1430 660 0 0 {name=l74 lab=VSS}
C {tgate_x2.sym} 1600 600 0 0 {name=x11}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l75 lab=bottom_p2}
C {devices/lab_pin.sym} 1680 620 0 0 {name=l76 lab=TRIMP}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l77 lab=tneg2}
C {devices/lab_pin.sym} 1520 620 0 0 {name=l78 lab=tnegb2}
C {devices/lab_pin.sym} 1680 640 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1680 660 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C8 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l81 lab=top_p}
C {devices/lab_pin.sym} 0 830 0 0 {name=l82 lab=bottom_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 800 0 0 {name=C9 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 770 0 0 {name=l83 lab=top_p}
C {devices/lab_pin.sym} 60 830 0 0 {name=l84 lab=bottom_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 800 0 0 {name=C10 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 770 0 0 {name=l85 lab=top_p}
C {devices/lab_pin.sym} 120 830 0 0 {name=l86 lab=bottom_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 800 0 0 {name=C11 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 770 0 0 {name=l87 lab=top_p}
C {devices/lab_pin.sym} 180 830 0 0 {name=l88 lab=bottom_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 800 0 0 {name=C12 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 770 0 0 {name=l89 lab=top_p}
C {devices/lab_pin.sym} 240 830 0 0 {name=l90 lab=bottom_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=C13 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 0 {name=l91 lab=top_p}
C {devices/lab_pin.sym} 300 830 0 0 {name=l92 lab=bottom_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 800 0 0 {name=C14 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 770 0 0 {name=l93 lab=top_p}
C {devices/lab_pin.sym} 360 830 0 0 {name=l94 lab=bottom_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 800 0 0 {name=C15 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l95 lab=top_p}
C {devices/lab_pin.sym} 420 830 0 0 {name=l96 lab=bottom_p3}
T {bit 3: 8 units, switches of 4 unit fingers for about the same settling per group} 500 760 0 0 0.2 0.2 {}
C {tgate_x4.sym} 1100 800 0 0 {name=x12}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l97 lab=bottom_p3}
C {devices/lab_pin.sym} 1180 820 0 0 {name=l98 lab=VREFMID}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l99 lab=tmid3}
C {devices/lab_pin.sym} 1020 820 0 0 {name=l100 lab=tmidb3}
C {devices/lab_pin.sym} 1180 840 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1180 860 0 0 {name=l102 lab=VSS}
C {tgate_x4.sym} 1350 800 0 0 {name=x13}
C {devices/lab_pin.sym} 1430 800 0 0 {name=l103 lab=bottom_p3}
C {devices/lab_pin.sym} 1430 820 0 0 {name=l104 lab=TRIMN}
C {devices/lab_pin.sym} 1270 800 0 0 {name=l105 lab=tpos3}
C {devices/lab_pin.sym} 1270 820 0 0 {name=l106 lab=tposb3}
C {devices/lab_pin.sym} 1430 840 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1430 860 0 0 {name=l108 lab=VSS}
C {tgate_x4.sym} 1600 800 0 0 {name=x14}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l109 lab=bottom_p3}
C {devices/lab_pin.sym} 1680 820 0 0 {name=l110 lab=TRIMP}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l111 lab=tneg3}
C {devices/lab_pin.sym} 1520 820 0 0 {name=l112 lab=tnegb3}
C {devices/lab_pin.sym} 1680 840 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1680 860 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C16 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l115 lab=top_p}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l116 lab=bottom_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 1000 0 0 {name=C17 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 970 0 0 {name=l117 lab=top_p}
C {devices/lab_pin.sym} 60 1030 0 0 {name=l118 lab=bottom_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1000 0 0 {name=C18 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 970 0 0 {name=l119 lab=top_p}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l120 lab=bottom_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 1000 0 0 {name=C19 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 970 0 0 {name=l121 lab=top_p}
C {devices/lab_pin.sym} 180 1030 0 0 {name=l122 lab=bottom_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1000 0 0 {name=C20 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 970 0 0 {name=l123 lab=top_p}
C {devices/lab_pin.sym} 240 1030 0 0 {name=l124 lab=bottom_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=C21 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 970 0 0 {name=l125 lab=top_p}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l126 lab=bottom_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1000 0 0 {name=C22 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 970 0 0 {name=l127 lab=top_p}
C {devices/lab_pin.sym} 360 1030 0 0 {name=l128 lab=bottom_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1000 0 0 {name=C23 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l129 lab=top_p}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l130 lab=bottom_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1000 0 0 {name=C24 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 970 0 0 {name=l131 lab=top_p}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l132 lab=bottom_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1000 0 0 {name=C25 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 970 0 0 {name=l133 lab=top_p}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l134 lab=bottom_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=C26 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 0 {name=l135 lab=top_p}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l136 lab=bottom_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1000 0 0 {name=C27 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 970 0 0 {name=l137 lab=top_p}
C {devices/lab_pin.sym} 660 1030 0 0 {name=l138 lab=bottom_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1000 0 0 {name=C28 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l139 lab=top_p}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l140 lab=bottom_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1000 0 0 {name=C29 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 970 0 0 {name=l141 lab=top_p}
C {devices/lab_pin.sym} 780 1030 0 0 {name=l142 lab=bottom_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1000 0 0 {name=C30 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 970 0 0 {name=l143 lab=top_p}
C {devices/lab_pin.sym} 840 1030 0 0 {name=l144 lab=bottom_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1000 0 0 {name=C31 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 970 0 0 {name=l145 lab=top_p}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l146 lab=bottom_p4}
T {bit 4: 16 units, switches of 8 unit fingers for about the same settling per group} 980 960 0 0 0.2 0.2 {}
C {tgate_x8.sym} 1100 1000 0 0 {name=x15}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l147 lab=bottom_p4}
C {devices/lab_pin.sym} 1180 1020 0 0 {name=l148 lab=VREFMID}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l149 lab=tmid4}
C {devices/lab_pin.sym} 1020 1020 0 0 {name=l150 lab=tmidb4}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 1180 1060 0 0 {name=l152 lab=VSS}
C {tgate_x8.sym} 1350 1000 0 0 {name=x16}
C {devices/lab_pin.sym} 1430 1000 0 0 {name=l153 lab=bottom_p4}
C {devices/lab_pin.sym} 1430 1020 0 0 {name=l154 lab=TRIMN}
C {devices/lab_pin.sym} 1270 1000 0 0 {name=l155 lab=tpos4}
C {devices/lab_pin.sym} 1270 1020 0 0 {name=l156 lab=tposb4}
C {devices/lab_pin.sym} 1430 1040 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1430 1060 0 0 {name=l158 lab=VSS}
C {tgate_x8.sym} 1600 1000 0 0 {name=x17}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l159 lab=bottom_p4}
C {devices/lab_pin.sym} 1680 1020 0 0 {name=l160 lab=TRIMP}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l161 lab=tneg4}
C {devices/lab_pin.sym} 1520 1020 0 0 {name=l162 lab=tnegb4}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 1680 1060 0 0 {name=l164 lab=VSS}
T {side n: every top plate follows Cs1 at every code, so the sampled OTA offset is the same at every code} 0 1320 0 0 0.2 0.2 {}
C {tgate.sym} 0 1400 0 0 {name=x18}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l165 lab=top_n}
C {devices/lab_pin.sym} 80 1420 0 0 {name=l166 lab=VREFMID}
C {devices/lab_pin.sym} -80 1400 0 0 {name=l167 lab=p1}
C {devices/lab_pin.sym} -80 1420 0 0 {name=l168 lab=p1b}
C {devices/lab_pin.sym} 80 1440 0 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 80 1460 0 0 {name=l170 lab=VSS}
C {tgate.sym} 250 1400 0 0 {name=x19}
C {devices/lab_pin.sym} 330 1400 0 0 {name=l171 lab=top_n}
C {devices/lab_pin.sym} 330 1420 0 0 {name=l172 lab=sn}
C {devices/lab_pin.sym} 170 1400 0 0 {name=l173 lab=p2}
C {devices/lab_pin.sym} 170 1420 0 0 {name=l174 lab=p2b}
C {devices/lab_pin.sym} 330 1440 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 330 1460 0 0 {name=l176 lab=VSS}
T {one unit each: 0.65 pF through 0.7 kOhm at ss, -40 C settles in 3 ns and adds about 5 fF to sn} 0 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=C32 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l177 lab=top_n}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l178 lab=bottom_n0}
T {unit 3.1 um square, the same unit as Cs1 and Ci1, so the step tracks the cap corner} 0 1540 0 0 0.2 0.2 {}
T {bit 0: 1 unit, switches of 1 unit finger for about the same settling per group} 80 1560 0 0 0.2 0.2 {}
C {tgate.sym} 1100 1600 0 0 {name=x20}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l179 lab=bottom_n0}
C {devices/lab_pin.sym} 1180 1620 0 0 {name=l180 lab=VREFMID}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l181 lab=tmid0}
C {devices/lab_pin.sym} 1020 1620 0 0 {name=l182 lab=tmidb0}
C {devices/lab_pin.sym} 1180 1640 0 0 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 1180 1660 0 0 {name=l184 lab=VSS}
C {tgate.sym} 1350 1600 0 0 {name=x21}
C {devices/lab_pin.sym} 1430 1600 0 0 {name=l185 lab=bottom_n0}
C {devices/lab_pin.sym} 1430 1620 0 0 {name=l186 lab=TRIMP}
C {devices/lab_pin.sym} 1270 1600 0 0 {name=l187 lab=tpos0}
C {devices/lab_pin.sym} 1270 1620 0 0 {name=l188 lab=tposb0}
C {devices/lab_pin.sym} 1430 1640 0 0 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 1430 1660 0 0 {name=l190 lab=VSS}
C {tgate.sym} 1600 1600 0 0 {name=x22}
C {devices/lab_pin.sym} 1680 1600 0 0 {name=l191 lab=bottom_n0}
C {devices/lab_pin.sym} 1680 1620 0 0 {name=l192 lab=TRIMN}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l193 lab=tneg0}
C {devices/lab_pin.sym} 1520 1620 0 0 {name=l194 lab=tnegb0}
C {devices/lab_pin.sym} 1680 1640 0 0 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 1680 1660 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=C33 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l197 lab=top_n}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l198 lab=bottom_n1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 1800 0 0 {name=C34 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 1770 0 0 {name=l199 lab=top_n}
C {devices/lab_pin.sym} 60 1830 0 0 {name=l200 lab=bottom_n1}
T {bit 1: 2 units, switches of 1 unit finger for about the same settling per group} 140 1760 0 0 0.2 0.2 {}
C {tgate.sym} 1100 1800 0 0 {name=x23}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l201 lab=bottom_n1}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l202 lab=VREFMID}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l203 lab=tmid1}
C {devices/lab_pin.sym} 1020 1820 0 0 {name=l204 lab=tmidb1}
C {devices/lab_pin.sym} 1180 1840 0 0 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 1180 1860 0 0 {name=l206 lab=VSS}
C {tgate.sym} 1350 1800 0 0 {name=x24}
C {devices/lab_pin.sym} 1430 1800 0 0 {name=l207 lab=bottom_n1}
C {devices/lab_pin.sym} 1430 1820 0 0 {name=l208 lab=TRIMP}
C {devices/lab_pin.sym} 1270 1800 0 0 {name=l209 lab=tpos1}
C {devices/lab_pin.sym} 1270 1820 0 0 {name=l210 lab=tposb1}
C {devices/lab_pin.sym} 1430 1840 0 0 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 1430 1860 0 0 {name=l212 lab=VSS}
C {tgate.sym} 1600 1800 0 0 {name=x25}
C {devices/lab_pin.sym} 1680 1800 0 0 {name=l213 lab=bottom_n1}
C {devices/lab_pin.sym} 1680 1820 0 0 {name=l214 lab=TRIMN}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l215 lab=tneg1}
C {devices/lab_pin.sym} 1520 1820 0 0 {name=l216 lab=tnegb1}
C {devices/lab_pin.sym} 1680 1840 0 0 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 1680 1860 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=C35 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l219 lab=top_n}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l220 lab=bottom_n2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 2000 0 0 {name=C36 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 1970 0 0 {name=l221 lab=top_n}
C {devices/lab_pin.sym} 60 2030 0 0 {name=l222 lab=bottom_n2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 2000 0 0 {name=C37 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 1970 0 0 {name=l223 lab=top_n}
C {devices/lab_pin.sym} 120 2030 0 0 {name=l224 lab=bottom_n2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 2000 0 0 {name=C38 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 1970 0 0 {name=l225 lab=top_n}
C {devices/lab_pin.sym} 180 2030 0 0 {name=l226 lab=bottom_n2}
T {bit 2: 4 units, switches of 2 unit fingers for about the same settling per group} 260 1960 0 0 0.2 0.2 {}
C {tgate_x2.sym} 1100 2000 0 0 {name=x26}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l227 lab=bottom_n2}
C {devices/lab_pin.sym} 1180 2020 0 0 {name=l228 lab=VREFMID}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l229 lab=tmid2}
C {devices/lab_pin.sym} 1020 2020 0 0 {name=l230 lab=tmidb2}
C {devices/lab_pin.sym} 1180 2040 0 0 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 1180 2060 0 0 {name=l232 lab=VSS}
C {tgate_x2.sym} 1350 2000 0 0 {name=x27}
C {devices/lab_pin.sym} 1430 2000 0 0 {name=l233 lab=bottom_n2}
C {devices/lab_pin.sym} 1430 2020 0 0 {name=l234 lab=TRIMP}
C {devices/lab_pin.sym} 1270 2000 0 0 {name=l235 lab=tpos2}
C {devices/lab_pin.sym} 1270 2020 0 0 {name=l236 lab=tposb2}
C {devices/lab_pin.sym} 1430 2040 0 0 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 1430 2060 0 0 {name=l238 lab=VSS}
C {tgate_x2.sym} 1600 2000 0 0 {name=x28}
C {devices/lab_pin.sym} 1680 2000 0 0 {name=l239 lab=bottom_n2}
C {devices/lab_pin.sym} 1680 2020 0 0 {name=l240 lab=TRIMN}
C {devices/lab_pin.sym} 1520 2000 0 0 {name=l241 lab=tneg2}
C {devices/lab_pin.sym} 1520 2020 0 0 {name=l242 lab=tnegb2}
C {devices/lab_pin.sym} 1680 2040 0 0 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 1680 2060 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=C39 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l245 lab=top_n}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l246 lab=bottom_n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 2200 0 0 {name=C40 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 2170 0 0 {name=l247 lab=top_n}
C {devices/lab_pin.sym} 60 2230 0 0 {name=l248 lab=bottom_n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 2200 0 0 {name=C41 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 2170 0 0 {name=l249 lab=top_n}
C {devices/lab_pin.sym} 120 2230 0 0 {name=l250 lab=bottom_n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 2200 0 0 {name=C42 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 2170 0 0 {name=l251 lab=top_n}
C {devices/lab_pin.sym} 180 2230 0 0 {name=l252 lab=bottom_n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 2200 0 0 {name=C43 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 2170 0 0 {name=l253 lab=top_n}
C {devices/lab_pin.sym} 240 2230 0 0 {name=l254 lab=bottom_n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2200 0 0 {name=C44 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2170 0 0 {name=l255 lab=top_n}
C {devices/lab_pin.sym} 300 2230 0 0 {name=l256 lab=bottom_n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 2200 0 0 {name=C45 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 2170 0 0 {name=l257 lab=top_n}
C {devices/lab_pin.sym} 360 2230 0 0 {name=l258 lab=bottom_n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2200 0 0 {name=C46 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 0 {name=l259 lab=top_n}
C {devices/lab_pin.sym} 420 2230 0 0 {name=l260 lab=bottom_n3}
T {bit 3: 8 units, switches of 4 unit fingers for about the same settling per group} 500 2160 0 0 0.2 0.2 {}
C {tgate_x4.sym} 1100 2200 0 0 {name=x29}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l261 lab=bottom_n3}
C {devices/lab_pin.sym} 1180 2220 0 0 {name=l262 lab=VREFMID}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l263 lab=tmid3}
C {devices/lab_pin.sym} 1020 2220 0 0 {name=l264 lab=tmidb3}
C {devices/lab_pin.sym} 1180 2240 0 0 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 1180 2260 0 0 {name=l266 lab=VSS}
C {tgate_x4.sym} 1350 2200 0 0 {name=x30}
C {devices/lab_pin.sym} 1430 2200 0 0 {name=l267 lab=bottom_n3}
C {devices/lab_pin.sym} 1430 2220 0 0 {name=l268 lab=TRIMP}
C {devices/lab_pin.sym} 1270 2200 0 0 {name=l269 lab=tpos3}
C {devices/lab_pin.sym} 1270 2220 0 0 {name=l270 lab=tposb3}
C {devices/lab_pin.sym} 1430 2240 0 0 {name=l271 lab=VDD}
C {devices/lab_pin.sym} 1430 2260 0 0 {name=l272 lab=VSS}
C {tgate_x4.sym} 1600 2200 0 0 {name=x31}
C {devices/lab_pin.sym} 1680 2200 0 0 {name=l273 lab=bottom_n3}
C {devices/lab_pin.sym} 1680 2220 0 0 {name=l274 lab=TRIMN}
C {devices/lab_pin.sym} 1520 2200 0 0 {name=l275 lab=tneg3}
C {devices/lab_pin.sym} 1520 2220 0 0 {name=l276 lab=tnegb3}
C {devices/lab_pin.sym} 1680 2240 0 0 {name=l277 lab=VDD}
C {devices/lab_pin.sym} 1680 2260 0 0 {name=l278 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=C47 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l279 lab=top_n}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l280 lab=bottom_n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 2400 0 0 {name=C48 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 2370 0 0 {name=l281 lab=top_n}
C {devices/lab_pin.sym} 60 2430 0 0 {name=l282 lab=bottom_n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 2400 0 0 {name=C49 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 2370 0 0 {name=l283 lab=top_n}
C {devices/lab_pin.sym} 120 2430 0 0 {name=l284 lab=bottom_n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 2400 0 0 {name=C50 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 2370 0 0 {name=l285 lab=top_n}
C {devices/lab_pin.sym} 180 2430 0 0 {name=l286 lab=bottom_n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 2400 0 0 {name=C51 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 2370 0 0 {name=l287 lab=top_n}
C {devices/lab_pin.sym} 240 2430 0 0 {name=l288 lab=bottom_n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2400 0 0 {name=C52 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l289 lab=top_n}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l290 lab=bottom_n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 2400 0 0 {name=C53 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 2370 0 0 {name=l291 lab=top_n}
C {devices/lab_pin.sym} 360 2430 0 0 {name=l292 lab=bottom_n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2400 0 0 {name=C54 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l293 lab=top_n}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l294 lab=bottom_n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 2400 0 0 {name=C55 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 2370 0 0 {name=l295 lab=top_n}
C {devices/lab_pin.sym} 480 2430 0 0 {name=l296 lab=bottom_n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 2400 0 0 {name=C56 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l297 lab=top_n}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l298 lab=bottom_n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2400 0 0 {name=C57 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l299 lab=top_n}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l300 lab=bottom_n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 2400 0 0 {name=C58 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 2370 0 0 {name=l301 lab=top_n}
C {devices/lab_pin.sym} 660 2430 0 0 {name=l302 lab=bottom_n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2400 0 0 {name=C59 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 0 0 {name=l303 lab=top_n}
C {devices/lab_pin.sym} 720 2430 0 0 {name=l304 lab=bottom_n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2400 0 0 {name=C60 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 2370 0 0 {name=l305 lab=top_n}
C {devices/lab_pin.sym} 780 2430 0 0 {name=l306 lab=bottom_n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2400 0 0 {name=C61 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 2370 0 0 {name=l307 lab=top_n}
C {devices/lab_pin.sym} 840 2430 0 0 {name=l308 lab=bottom_n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2400 0 0 {name=C62 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2370 0 0 {name=l309 lab=top_n}
C {devices/lab_pin.sym} 900 2430 0 0 {name=l310 lab=bottom_n4}
T {bit 4: 16 units, switches of 8 unit fingers for about the same settling per group} 980 2360 0 0 0.2 0.2 {}
C {tgate_x8.sym} 1100 2400 0 0 {name=x32}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l311 lab=bottom_n4}
C {devices/lab_pin.sym} 1180 2420 0 0 {name=l312 lab=VREFMID}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l313 lab=tmid4}
C {devices/lab_pin.sym} 1020 2420 0 0 {name=l314 lab=tmidb4}
C {devices/lab_pin.sym} 1180 2440 0 0 {name=l315 lab=VDD}
C {devices/lab_pin.sym} 1180 2460 0 0 {name=l316 lab=VSS}
C {tgate_x8.sym} 1350 2400 0 0 {name=x33}
C {devices/lab_pin.sym} 1430 2400 0 0 {name=l317 lab=bottom_n4}
C {devices/lab_pin.sym} 1430 2420 0 0 {name=l318 lab=TRIMP}
C {devices/lab_pin.sym} 1270 2400 0 0 {name=l319 lab=tpos4}
C {devices/lab_pin.sym} 1270 2420 0 0 {name=l320 lab=tposb4}
C {devices/lab_pin.sym} 1430 2440 0 0 {name=l321 lab=VDD}
C {devices/lab_pin.sym} 1430 2460 0 0 {name=l322 lab=VSS}
C {tgate_x8.sym} 1600 2400 0 0 {name=x34}
C {devices/lab_pin.sym} 1680 2400 0 0 {name=l323 lab=bottom_n4}
C {devices/lab_pin.sym} 1680 2420 0 0 {name=l324 lab=TRIMN}
C {devices/lab_pin.sym} 1520 2400 0 0 {name=l325 lab=tneg4}
C {devices/lab_pin.sym} 1520 2420 0 0 {name=l326 lab=tnegb4}
C {devices/lab_pin.sym} 1680 2440 0 0 {name=l327 lab=VDD}
C {devices/lab_pin.sym} 1680 2460 0 0 {name=l328 lab=VSS}
