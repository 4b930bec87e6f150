* CAPACITOR NETWORK AND SWITCHES

.subckt int2_network VDD VSS x1p x1n vref VREFMID
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ sp sn x2p x2n

* Cs2 and Cr2: 12 units each a side, a2 = 12/24
xcsp tsp bsp mim_unit12
xcsn tsn bsn mim_unit12
xcrp trp brp mim_unit12
xcrn trn brn mim_unit12

* sampling of x1, near VDD/2, so lvt gates
xsxp bsp x1p p1d p1db VDD VSS tgate_lvt_x2
xsxn bsn x1n p1d p1db VDD VSS tgate_lvt_x2

* bottom plates shorted across the pair in phase 2, so x1's common mode moves no charge
xssh bsp bsn p2d p2db VDD VSS tgate_lvt_x2

* Cs2 top plates
xstp tsp VREFMID p1 p1b VDD VSS tgate
xstn tsn VREFMID p1 p1b VDD VSS tgate
xsup tsp sp p2 p2b VDD VSS tgate
xsun tsn sn p2 p2b VDD VSS tgate

* Cr2: both plates at VREFMID in phase 1, DAC level in phase 2
xsrmp brp VREFMID p1d p1db VDD VSS tgate
xsrmn brn VREFMID p1d p1db VDD VSS tgate
xsdp  brp vref dacp dacpb VDD VSS tgate
xsgp  brp VSS  dacn dacnb VDD VSS tgate
xsdn  brn vref dacn dacnb VDD VSS tgate
xsgn  brn VSS  dacp dacpb VDD VSS tgate
xsrtp trp VREFMID p1 p1b VDD VSS tgate
xsrtn trn VREFMID p1 p1b VDD VSS tgate
xsrup trp sp p2 p2b VDD VSS tgate
xsrun trn sn p2 p2b VDD VSS tgate

* Ci2: 24 units a side
xcip1 sp x2p mim_unit12
xcip2 sp x2p mim_unit12
xcin1 sn x2n mim_unit12
xcin2 sn x2n mim_unit12

* explicit output load, about 0.9 pF with the CMFB and the comparator
xclp x2p VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15   $ 0.47 pF
xcln x2n VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* wire loads (estimates)
cwsp sp VSS 25f
cwsn sn VSS 25f
cwbp bsp VSS 15f
cwbn bsn VSS 15f
cwrp brp VSS 10f
cwrn brn VSS 10f
cwop x2p VSS 30f    $ route to the comparator
cwon x2n VSS 30f
.ends int2_network

* SECOND INTEGRATOR

.subckt integrator2 VDD VSS x1p x1n vref VREFMID VCMO vbp vbpc vbnc vbn
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb x2p x2n
xnet VDD VSS x1p x1n vref VREFMID p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ sp sn x2p x2n int2_network
xota sn sp x2p x2n cmc vbp vbpc vbnc vbn VDD VSS ota_folded2
xcmfb x2p x2n cmc VCMO vbn p1 p1b p2 p2b VDD VSS cmfb_sc
.ends integrator2
