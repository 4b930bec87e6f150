* CAPACITOR NETWORK AND SWITCHES

* Summing nodes sp and sn are ports so that the loop-gain and noise benches can drive or break them.
.subckt int1_network VDD VSS vinp vinn vref VREFMID TRIMP TRIMN
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ tpos4 tpos3 tpos2 tpos1 tpos0 tposb4 tposb3 tposb2 tposb1 tposb0
+ tneg4 tneg3 tneg2 tneg1 tneg0 tnegb4 tnegb3 tnegb2 tnegb1 tnegb0
+ tmid4 tmid3 tmid2 tmid1 tmid0 tmidb4 tmidb3 tmidb2 tmidb1 tmidb0
+ sp sn x1p x1n

* Cs1, p side: 48 units, a1 = 48/96
xcsp1 tsp bsp mim_unit12
xcsp2 tsp bsp mim_unit12
xcsp3 tsp bsp mim_unit12
xcsp4 tsp bsp mim_unit12

* Cs1, n side
xcsn1 tsn bsn mim_unit12
xcsn2 tsn bsn mim_unit12
xcsn3 tsn bsn mim_unit12
xcsn4 tsn bsn mim_unit12

* input sampling, bottom plates open last; 8 um switches for the 1 pF of Cs1
xsip bsp vinp p1d p1db VDD VSS tgate_x4
xsin bsn vinn p1d p1db VDD VSS tgate_x4

* DAC: y = 1 puts vref on the p side and VSS on the n side
xsdp bsp vref dacp dacpb VDD VSS tgate_x4
xsgp bsp VSS  dacn dacnb VDD VSS tgate_x4
xsdn bsn vref dacn dacnb VDD VSS tgate_x4
xsgn bsn VSS  dacp dacpb VDD VSS tgate_x4

* top plates: joined to each other in phase 1, summing node in phase 2
* Joined rather than reset to VREFMID, Cs1 takes no common-mode charge from the input, so the
* summing nodes stay where the trim units' resets hold them at any input common mode.
* One switch joins the plates, as its channel charge splits evenly between them whatever its
* threshold. Two in series with a floating middle turned their mismatch into differential charge.
xstj tsp tsn p1 p1b VDD VSS tgate_x2
xsup tsp sp p2 p2b VDD VSS tgate_x2
xsun tsn sn p2 p2b VDD VSS tgate_x2

* Ci1: 96 units a side, top plates on the summing nodes
xcip1 sp x1p mim_unit12
xcip2 sp x1p mim_unit12
xcip3 sp x1p mim_unit12
xcip4 sp x1p mim_unit12
xcip5 sp x1p mim_unit12
xcip6 sp x1p mim_unit12
xcip7 sp x1p mim_unit12
xcip8 sp x1p mim_unit12
xcin1 sn x1n mim_unit12
xcin2 sn x1n mim_unit12
xcin3 sn x1n mim_unit12
xcin4 sn x1n mim_unit12
xcin5 sn x1n mim_unit12
xcin6 sn x1n mim_unit12
xcin7 sn x1n mim_unit12
xcin8 sn x1n mim_unit12

* trim: 31 units a side, top plates to VREFMID in phase 1 and the summing nodes in phase 2 at every code
xtrim sp sn TRIMP TRIMN VREFMID p1 p1b p2 p2b
+ tpos4 tpos3 tpos2 tpos1 tpos0 tposb4 tposb3 tposb2 tposb1 tposb0
+ tneg4 tneg3 tneg2 tneg1 tneg0 tnegb4 tnegb3 tnegb2 tnegb1 tnegb0
+ tmid4 tmid3 tmid2 tmid1 tmid0 tmidb4 tmidb3 tmidb2 tmidb1 tmidb0
+ VDD VSS trim_array

* explicit output load, sets the zero over the closed-loop pole (Co 2.5 pF with the CMFB)
xclp x1p VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.82 pF
xcln x1n VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends int1_network

* FIRST INTEGRATOR

.subckt integrator1 VDD VSS vinp vinn vref VREFMID TRIMP TRIMN VCMO vbp vbpc vbnc vbn
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ tpos4 tpos3 tpos2 tpos1 tpos0 tposb4 tposb3 tposb2 tposb1 tposb0
+ tneg4 tneg3 tneg2 tneg1 tneg0 tnegb4 tnegb3 tnegb2 tnegb1 tnegb0
+ tmid4 tmid3 tmid2 tmid1 tmid0 tmidb4 tmidb3 tmidb2 tmidb1 tmidb0
+ x1p x1n
xnet VDD VSS vinp vinn vref VREFMID TRIMP TRIMN
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ tpos4 tpos3 tpos2 tpos1 tpos0 tposb4 tposb3 tposb2 tposb1 tposb0
+ tneg4 tneg3 tneg2 tneg1 tneg0 tnegb4 tnegb3 tnegb2 tnegb1 tnegb0
+ tmid4 tmid3 tmid2 tmid1 tmid0 tmidb4 tmidb3 tmidb2 tmidb1 tmidb0
+ sp sn x1p x1n int1_network
* sp feeds Ci1p, so it is the inverting input
xota sn sp x1p x1n cmc vbp vbpc vbnc vbn VDD VSS ota_folded1
xcmfb x1p x1n cmc VCMO vbn p1 p1b p2 p2b VDD VSS cmfb_sc
.ends integrator1
