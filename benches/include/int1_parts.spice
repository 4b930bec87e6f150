* THE FIRST INTEGRATOR IN PIECES

* The pieces and their connections are those of integrator1, with its summing nodes (snet, ota),
* outputs (xnet, xota) and CMFB control (cmf, cmo) brought out so that each copy can drive or break one.
.subckt int1_parts VDD VREFMID TRIMP TRIMN VCMO vref vbp vbpc vbnc vbn
+ snetp snetn otap otan xnetp xnetn xotap xotan cmf cmo

* static phases, trim code 0
vp1 p1 0 {ph == 1 ? vdd : 0}
vp1b p1b 0 {ph == 1 ? 0 : vdd}
vp1d p1d 0 {ph == 1 ? vdd : 0}
vp1db p1db 0 {ph == 1 ? 0 : vdd}
vp2 p2 0 {ph == 2 ? vdd : 0}
vp2b p2b 0 {ph == 2 ? 0 : vdd}
vp2d p2d 0 {ph == 2 ? vdd : 0}
vp2db p2db 0 {ph == 2 ? 0 : vdd}
vdp dacp 0 {ph == 2 ? vdd : 0}
vdpb dacpb 0 {ph == 2 ? 0 : vdd}
vdn dacn 0 0
vdnb dacnb 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* shorted inputs through 1 kOhm
vin vcmi 0 0.3
rip vcmi vinp 1k
rin vcmi vinn 1k

xnet VDD 0 vinp vinn vref VREFMID TRIMP TRIMN
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo
+ snetp snetn xnetp xnetn int1_network
xwire snetp snetn xnetp xnetn int1_wiring

xota otan otap xotap xotan cmo vbp vbpc vbnc vbn VDD 0 ota_folded1
xcmfb xotap xotan cmf VCMO vbn p1 p1b p2 p2b VDD 0 cmfb_sc

* integrator 2's input as the load, its summing nodes a virtual ground at VREFMID
xload VDD 0 xnetp xnetn vref VREFMID p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ s2p s2n VCMO VCMO int2_network
vs2p s2p VREFMID 0
vs2n s2n VREFMID 0
.ends int1_parts
