v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/cells/ota_folded1.tcl, do not edit} -400 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=cmctrl}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=vbpc}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=vbnc}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=VSS}
T {TAIL AND INPUT PAIR} 0 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MT L=3 W=450 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l4 lab=VDD}
T {100 uA, L and finger width as the vbp replica} 360 -620 0 0 0.18 0.18 {}
T {keeps 0.45 V at ss, -40 C, 1.62 V with 0.4 V input CM} 360 -604 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -350 0 0 {name=M1 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l5 lab=foldn}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l8 lab=tail}
T {lvt pair, 50 uA each: gm 0.57 mS at tt, 0.49 mS at ss_hot} 60 -370 0 0 0.18 0.18 {}
T {W L = 100 um2 gives 1.5 mV offset sigma, gate 0.34 pF} 60 -354 0 0 0.18 0.18 {}
T {L = 1 um for ro at the folding node, body on the tail} 60 -338 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -350 0 0 {name=M2 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -320 0 0 {name=l9 lab=foldp}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l12 lab=tail}
T {FOLDING SINKS AND CASCODES} 1200 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MPP L=3 W=360 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l13 lab=topp}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l16 lab=VDD}
T {80 uA, same unit as the tail} 1260 -620 0 0 0.18 0.18 {}
T {L = 3 um keeps its offset share near 0.3 mV} 1260 -604 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MPCP L=1.5 W=360 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l18 lab=topp}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l19 lab=vbpc}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l20 lab=VDD}
T {80 uA, weak inversion: saturated down to 0.1 V} 1260 -420 0 0 0.18 0.18 {}
T {L = 1.5 um, with the n cascode's, gives back} 1260 -404 0 0 0.18 0.18 {}
T {most of the gain that the larger sinks take} 1260 -388 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MNCP L=1.5 W=144 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l22 lab=foldp}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l23 lab=vbnc}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l24 lab=VSS}
T {80 uA, weak inversion: output low limit near 0.3 V} 1260 -220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSFP L=3 W=67.5 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=foldp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
T {fixed 30 uA of the 130 uA sink, on vbn} 1260 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MSCP L=3 W=225 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=foldp}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l31 lab=cmctrl}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=VSS}
T {CMFB share of the sink, 100 uA} 1260 180 0 0 0.18 0.18 {}
T {2.25 um/uA at L = 3 um like the vbn replica} 1260 196 0 0 0.18 0.18 {}
T {sink 1.3 times the tail, so a full step} 1260 212 0 0 0.18 0.18 {}
T {never starves the cascode} 1260 228 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -600 0 0 {name=MPN L=3 W=360 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -570 0 0 {name=l33 lab=topn}
C {devices/lab_pin.sym} 1920 -630 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l35 lab=vbp}
C {devices/lab_pin.sym} 1920 -600 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=MPCN L=1.5 W=360 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=l37 lab=outn}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l38 lab=topn}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l39 lab=vbpc}
C {devices/lab_pin.sym} 1920 -400 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=MNCN L=1.5 W=144 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l42 lab=foldn}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l43 lab=vbnc}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MSFN L=3 W=67.5 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l45 lab=foldn}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l47 lab=vbn}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MSCN L=3 W=225 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l49 lab=foldn}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l51 lab=cmctrl}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l52 lab=VSS}
