v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/cells/bias_gen.tcl, do not edit} -400 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -400 -580 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=vbpc}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=vbnc}
C {devices/opin.sym} -400 -520 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=VSS}
T {INPUT MIRROR} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {takes the 10 uA from the pin} 60 -20 0 0 0.18 0.18 {}
T {L = 2 um for the mirror accuracy} 60 -4 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {10 uA into the vbp replica} 460 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=vbpc}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=ibias}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {10 uA into the vbpc diode} 860 -20 0 0 0.18 0.18 {}
T {PMOS BIASES} 0 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1200 0 0 {name=MPREP L=3 W=45 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -1170 0 0 {name=l13 lab=pmid}
C {devices/lab_pin.sym} 420 -1230 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 380 -1200 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 420 -1200 0 0 {name=l16 lab=VDD}
T {replica of the OTA current sources, 10 uA} 460 -1220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1200 0 0 {name=MPV L=3 W=45 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1170 0 0 {name=l17 lab=vmid}
C {devices/lab_pin.sym} 1220 -1230 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1180 -1200 0 0 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 1220 -1200 0 0 {name=l20 lab=VDD}
T {10 uA for the vbnc diode} 1260 -1220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1200 0 0 {name=MPE L=3 W=45 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1170 0 0 {name=l21 lab=emid}
C {devices/lab_pin.sym} 1620 -1230 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1580 -1200 0 0 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 1620 -1200 0 0 {name=l24 lab=VDD}
T {10 uA for the vbn replica} 1660 -1220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1000 0 0 {name=MPREPC L=1 W=30 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -970 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 420 -1030 0 0 {name=l26 lab=pmid}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l27 lab=vbpc}
C {devices/lab_pin.sym} 420 -1000 0 0 {name=l28 lab=VDD}
T {cascode at the OTA cascode density} 460 -1020 0 0 0.18 0.18 {}
T {gives the replica the OTA source Vsd} 460 -1004 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1000 0 0 {name=MPVC L=1 W=30 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -970 0 0 {name=l29 lab=vbnc}
C {devices/lab_pin.sym} 1220 -1030 0 0 {name=l30 lab=vmid}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l31 lab=vbpc}
C {devices/lab_pin.sym} 1220 -1000 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1000 0 0 {name=MPEC L=1 W=30 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -970 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 1620 -1030 0 0 {name=l34 lab=emid}
C {devices/lab_pin.sym} 1580 -1000 0 0 {name=l35 lab=vbpc}
C {devices/lab_pin.sym} 1620 -1000 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPCB L=1 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l37 lab=vbpc}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l39 lab=vbpc}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l40 lab=VDD}
T {narrow diode: vbpc sits one cascode Vsg plus 0.2 to 0.3 V below VDD} 860 -420 0 0 0.18 0.18 {}
T {NMOS BIASES} 1200 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MNCB L=1 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l41 lab=vbnc}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l43 lab=vbnc}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l44 lab=VSS}
T {narrow diode: folding nodes near 0.23 V at tt} 1260 -220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MNREPC L=1 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l46 lab=nmid}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l47 lab=vbnc}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l48 lab=VSS}
T {cascode at the OTA cascode density} 1660 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MNREP L=3 W=22.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l49 lab=nmid}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l51 lab=vbn}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l52 lab=VSS}
T {replica of the folding sinks, 2.25 um/uA} 1660 -220 0 0 0.18 0.18 {}
T {its Vds equals the folding node, so vbn} 1660 -204 0 0 0.18 0.18 {}
T {balances the OTA currents} 1660 -188 0 0 0.18 0.18 {}
