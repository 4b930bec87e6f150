v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS BIASES} -120 -900 0 0 0.4 0.4 {}
T {INPUT MIRROR} -120 -120 0 0 0.4 0.4 {}
T {NMOS BIASES} 1680 -120 0 0 0.4 0.4 {}
T {takes the 10 uA from the pin} -330 -290 0 0 0.18 0.18 {}
T {L = 2 um for the mirror accuracy} -330 -272 0 0 0.18 0.18 {}
T {10 uA into the vbp replica} 710 -270 0 0 0.18 0.18 {}
T {10 uA into the vbpc diode} 1310 -270 0 0 0.18 0.18 {}
T {replica of the OTA current sources, 10 uA} 710 -740 0 0 0.18 0.18 {}
T {10 uA for the vbnc diode} 1910 -740 0 0 0.18 0.18 {}
T {10 uA for the vbn replica} 2510 -740 0 0 0.18 0.18 {}
T {cascode at the OTA cascode density} 770 -620 0 0 0.18 0.18 {}
T {gives the replica the OTA source Vsd} 770 -602 0 0 0.18 0.18 {}
T {narrow diode: vbpc sits one cascode Vsg} 1310 -740 0 0 0.18 0.18 {}
T {plus 0.15 to 0.23 V below VDD} 1310 -722 0 0 0.18 0.18 {}
T {narrow diode: folding nodes 0.14 to 0.2 V} 1910 -290 0 0 0.18 0.18 {}
T {cascode at the OTA cascode density} 2570 -410 0 0 0.18 0.18 {}
T {replica of the folding sinks, 4.5 um/uA} 2510 -290 0 0 0.18 0.18 {}
T {its Vds equals the folding node, so vbn} 2510 -272 0 0 0.18 0.18 {}
T {balances the OTA currents} 2510 -254 0 0 0.18 0.18 {}
N -120 -800 600 -800 {}
N 600 -800 1200 -800 {}
N 1200 -800 1800 -800 {}
N 1800 -800 2400 -800 {}
N -120 -180 0 -180 {}
N 0 -180 600 -180 {}
N 600 -180 1200 -180 {}
N 1200 -180 1800 -180 {}
N 1800 -180 2400 -180 {}
N 600 -750 600 -720 {}
N 600 -800 600 -750 {}
N 1200 -750 1200 -720 {}
N 1200 -800 1200 -750 {}
N 1800 -750 1800 -720 {}
N 1800 -800 1800 -750 {}
N 2400 -750 2400 -720 {}
N 2400 -800 2400 -750 {}
N 0 -260 0 -230 {}
N 0 -230 0 -180 {}
N 600 -260 600 -230 {}
N 600 -230 600 -180 {}
N 1200 -260 1200 -230 {}
N 1200 -230 1200 -180 {}
N 1800 -260 1800 -230 {}
N 1800 -230 1800 -180 {}
N 2400 -260 2400 -230 {}
N 2400 -230 2400 -180 {}
N 600 -600 720 -600 {}
N 1800 -600 1920 -600 {}
N 2400 -600 2520 -600 {}
N 2400 -400 2520 -400 {}
N -100 -520 0 -520 {}
N 0 -520 0 -310 {}
N 0 -310 0 -290 {}
N 40 -310 40 -260 {}
N 0 -310 40 -310 {}
N 40 -260 560 -260 {}
N 600 -690 600 -660 {}
N 600 -660 600 -630 {}
N 600 -570 600 -520 {}
N 600 -520 600 -290 {}
N 600 -520 700 -520 {}
N 1200 -690 1200 -640 {}
N 1200 -640 1200 -520 {}
N 1200 -520 1200 -290 {}
N 1160 -720 1160 -640 {}
N 1160 -640 1200 -640 {}
N 1200 -520 1300 -520 {}
N 1800 -690 1800 -660 {}
N 1800 -660 1800 -630 {}
N 1800 -570 1800 -520 {}
N 1800 -520 1800 -310 {}
N 1800 -310 1800 -290 {}
N 1760 -310 1760 -260 {}
N 1760 -310 1800 -310 {}
N 1800 -520 1900 -520 {}
N 2400 -690 2400 -660 {}
N 2400 -660 2400 -630 {}
N 2400 -570 2400 -520 {}
N 2400 -520 2400 -430 {}
N 2400 -370 2400 -330 {}
N 2400 -330 2400 -290 {}
N 2400 -520 2500 -520 {}
N 500 -720 560 -720 {}
N 1700 -720 1760 -720 {}
N 2300 -720 2360 -720 {}
N 500 -600 560 -600 {}
N 1700 -600 1760 -600 {}
N 2300 -600 2360 -600 {}
N 1100 -260 1160 -260 {}
N 2300 -400 2360 -400 {}
N 2300 -260 2360 -260 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 -260 0 1 {name=MN0 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -260 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -260 0 0 {name=MN2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -720 0 0 {name=MPREP L=3 W=45 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -720 0 0 {name=MPV L=3 W=45 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -720 0 0 {name=MPE L=3 W=45 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -600 0 0 {name=MPREPC L=1.5 W=90 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -600 0 0 {name=MPVC L=1 W=30 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -600 0 0 {name=MPEC L=1 W=30 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -720 0 0 {name=MPCB L=1 W=3.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -260 0 0 {name=MNCB L=1 W=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -400 0 0 {name=MNREPC L=1.5 W=18 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -260 0 0 {name=MNREP L=3 W=45 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -600 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -600 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -600 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -400 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 600 -660 0 0 {name=l5 sig_type=std_logic lab=pmid}
C {devices/lab_wire.sym} 1800 -660 0 0 {name=l6 sig_type=std_logic lab=vmid}
C {devices/lab_wire.sym} 2400 -660 0 0 {name=l7 sig_type=std_logic lab=emid}
C {devices/lab_wire.sym} 2400 -330 0 0 {name=l8 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 500 -720 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1700 -720 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2300 -720 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 500 -600 0 0 {name=l12 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1700 -600 0 0 {name=l13 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2300 -600 0 0 {name=l14 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1100 -260 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2300 -400 0 0 {name=l16 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2300 -260 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {devices/ipin.sym} -100 -520 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} 700 -520 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} 1300 -520 0 0 {name=p3 lab=vbpc}
C {devices/opin.sym} 1900 -520 0 0 {name=p4 lab=vbnc}
C {devices/opin.sym} 2500 -520 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -120 -800 2 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -120 -180 2 0 {name=p7 lab=VSS}
