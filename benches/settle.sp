* settle: first integrator after full steps to the ends and the centre of its swing, loaded by
* integrator 2, with its own phase generator
.include ../spice/cap_units.spice
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include include/bench_sources.spice

* references and bias on from the start, so that the operating point holds both OTAs biased
.param lead=1
vdd VDD 0 {vdd}
xsrc vref ibias trim5 trim4 trim3 trim2 trim1 trim0 bench_sources

* STEPS
* Eight cycles on the 500 ns grid. Three full steps of x1 (0.6 V differential) are measured, each
* in a phase 2 held on through the next slot, so that x1 reaches its final value before the phase
* ends: the top step from +0.23 to +0.83 V (x1's peak at the dc row), the centre step from +0.3 to
* -0.3 V and the bottom step from -0.23 to -0.83 V (the peak at -0.3 V in).
*
* slot    0      1      2      3-4    5      6-7     8      9-10
* y       1      0      1      0      1      1       0      1
* vin     0      +0.6   +0.476 +0.6   -0.48  -0.6    -0.478 -0.6
* x1      -0.3   +0.3   +0.23  +0.83  +0.3   -0.3    -0.23  -0.83
*                              top           centre          bottom
*
* Inputs change in the gap before the phase 1 that samples them, so that no input edge couples
* into a measured phase, and y just after phi1 rises, as the comparator's latch does. vincm is
* the input common mode, 0.3 V but for the crossings.
* The inputs of slots 2, 5 and 8 ask 8 to 10 mV more than their nominal steps, for what x1 loses
* to the DAC and phase edges and, before the centre step, for x1's shift in a phase 1 that repeats
* y (doc/notes/settle-top-step.md), so that each measured step starts within a few millivolts of
* its level.
.param vincm=0.3
vsp vips 0 pwl(0 {vincm} 490n {vincm} 492n {vincm + 0.3} 990n {vincm + 0.3} 992n {vincm + 0.238}
+ 1490n {vincm + 0.238} 1492n {vincm + 0.3} 2490n {vincm + 0.3} 2492n {vincm - 0.24}
+ 2990n {vincm - 0.24} 2992n {vincm - 0.3} 3990n {vincm - 0.3} 3992n {vincm - 0.239}
+ 4490n {vincm - 0.239} 4492n {vincm - 0.3})
vsn vins 0 pwl(0 {vincm} 490n {vincm} 492n {vincm - 0.3} 990n {vincm - 0.3} 992n {vincm - 0.238}
+ 1490n {vincm - 0.238} 1492n {vincm - 0.3} 2490n {vincm - 0.3} 2492n {vincm + 0.24}
+ 2990n {vincm + 0.24} 2992n {vincm + 0.3} 3990n {vincm + 0.3} 3992n {vincm + 0.239}
+ 4490n {vincm + 0.239} 4492n {vincm + 0.3})
rip vips vinp 1k
rin vins vinn 1k

vy ys 0 pwl(0 {vdd} 505n {vdd} 507n 0 1005n 0 1007n {vdd} 1505n {vdd} 1507n 0 2505n 0 2507n {vdd}
+ 4005n {vdd} 4007n 0 4505n 0 4507n {vdd})
ry ys y 100

* PHASES
* 2 ns edges and 20 ns gaps as in the modulator's bench, with no phase 1 in slots 4, 7 and 10
vp1 p1s 0 pwl(0 0 2n {vdd} 228n {vdd} 230n 0 500n 0 502n {vdd} 728n {vdd} 730n 0
+ 1000n 0 1002n {vdd} 1228n {vdd} 1230n 0 1500n 0 1502n {vdd} 1728n {vdd} 1730n 0
+ 2500n 0 2502n {vdd} 2728n {vdd} 2730n 0 3000n 0 3002n {vdd} 3228n {vdd} 3230n 0
+ 4000n 0 4002n {vdd} 4228n {vdd} 4230n 0 4500n 0 4502n {vdd} 4728n {vdd} 4730n 0)
rp1 p1s phi1 100
vp2 p2s 0 pwl(0 0 250n 0 252n {vdd} 478n {vdd} 480n 0 750n 0 752n {vdd} 978n {vdd} 980n 0
+ 1250n 0 1252n {vdd} 1478n {vdd} 1480n 0 1750n 0 1752n {vdd} 2478n {vdd} 2480n 0
+ 2750n 0 2752n {vdd} 2978n {vdd} 2980n 0 3250n 0 3252n {vdd} 3978n {vdd} 3980n 0
+ 4250n 0 4252n {vdd} 4478n {vdd} 4480n 0 4750n 0 4752n {vdd} 5478n {vdd} 5480n 0)
rp2 p2s phi2 100

* references, biases and phases as in the modulator
rwref vref vref_i sky130_fd_pr__res_generic_m4 w=2 l=200
xref vref_i VREFMID TRIMP TRIMN VCMO VDD 0 ref_ladder
xbias ibias vbp vbpc vbnc vbn VDD 0 bias_gen
xph phi1 phi2 y trim5 trim4 trim3 trim2 trim1 trim0 dout
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ tpos4 tpos3 tpos2 tpos1 tpos0 tposb4 tposb3 tposb2 tposb1 tposb0
+ tneg4 tneg3 tneg2 tneg1 tneg0 tnegb4 tnegb3 tnegb2 tnegb1 tnegb0
+ tmid4 tmid3 tmid2 tmid1 tmid0 tmidb4 tmidb3 tmidb2 tmidb1 tmidb0
+ VDD 0 phase_gen
cdout dout 0 20f

* integrator 1 under test, integrator 2 and the comparator as its load
xi1 VDD 0 vinp vinn vref_i VREFMID TRIMP TRIMN VCMO vbp vbpc vbnc vbn
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ tpos4 tpos3 tpos2 tpos1 tpos0 tposb4 tposb3 tposb2 tposb1 tposb0
+ tneg4 tneg3 tneg2 tneg1 tneg0 tnegb4 tnegb3 tnegb2 tnegb1 tnegb0
+ tmid4 tmid3 tmid2 tmid1 tmid0 tmidb4 tmidb3 tmidb2 tmidb1 tmidb0
+ x1p x1n integrator1
xi2 VDD 0 x1p x1n vref_i VREFMID VCMO vbp vbpc vbnc vbn
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb x2p x2n integrator2
xcmp x2p x2n p1 ycmp ycmpb VDD 0 strongarm

* x1 starts at zero. Each CMFB starts at its balance, with cmctrl and the refresh plates at vbn
* and the output plates at VCMO, read from an operating point first because both move with the
* corner.
.param bias0=0.64 cm0=0.9
.ic v(x1p)={vdd/2} v(x1n)={vdd/2} v(x2p)={vdd/2} v(x2n)={vdd/2}
.ic v(xi1.cmc)={bias0} v(xi1.xcmfb.topp)={bias0} v(xi1.xcmfb.topn)={bias0}
.ic v(xi1.xcmfb.botp)={cm0} v(xi1.xcmfb.botn)={cm0}
.ic v(xi2.cmc)={bias0} v(xi2.xcmfb.topp)={bias0} v(xi2.xcmfb.topn)={bias0}
.ic v(xi2.xcmfb.botp)={cm0} v(xi2.xcmfb.botn)={cm0}

.save v(x1p) v(x1n) v(p2) v(VCMO) v(vbn)
.tran 0.2n 5.49u 0 0.5n

.control
op
let bias = v(vbn)
let cm = v(VCMO)
alterparam bias0=$&bias
alterparam cm0=$&cm
reset
set wr_singlescale
set wr_vecnames
run
let x1d = v(x1p) - v(x1n)
let x1cm = (v(x1p) + v(x1n))/2
let vcmo = v(VCMO)
let p2 = v(p2)
wrdata settle.dat x1d x1cm vcmo p2
.endc
.end
