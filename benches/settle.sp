* settle: first integrator after a full step, loaded by integrator 2, with its own phase generator
.include ../spice/cap_units.spice
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include include/bench_sources.spice

* references and bias on from the start, so that the operating point holds both OTAs biased
.param lead=1
vdd VDD 0 {vdd}
xsrc vref ibias phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 bench_sources

* Idle cycles (vin 0, y alternating) until both CMFB loops have brought the output common modes
* within 1 mV of VCMO. Cycle 6 takes x1 to -0.3 V (y = 1), cycle 7 steps it up by a full 0.6 V
* (vin +0.6 V, y = 0) and cycle 8 down by 0.6 V (vin -0.6 V, y = 1). Cycle 9 lifts x1 to +0.23 V
* (vin +0.485 V, y = 0) and cycle 10 takes a full step up to +0.83 V, x1's peak at the dc row
* (vin +0.6 V, y = 0). Inputs change in phase 2, while they are not sampled, and y just after
* phi1 rises, as the comparator's latch does. vincm is the input common mode, 0.3 V but for the
* crossings.
* Cycle 9 aims 13 mV above +0.23 V because x1 falls by that much in phase 1 of cycle 10, where y
* stays 0 (tt), while it holds within 2 mV where y changes.
.param tstep=3.3u vincm=0.3
vsp vips 0 pwl(0 {vincm} {tstep} {vincm} {tstep + 2n} {vincm + 0.3} {tstep + 500n} {vincm + 0.3}
+ {tstep + 502n} {vincm - 0.3} {tstep + 1u} {vincm - 0.3} {tstep + 1.002u} {vincm + 0.2425}
+ {tstep + 1.5u} {vincm + 0.2425} {tstep + 1.502u} {vincm + 0.3} {tstep + 2.3u} {vincm + 0.3})
vsn vins 0 pwl(0 {vincm} {tstep} {vincm} {tstep + 2n} {vincm - 0.3} {tstep + 500n} {vincm - 0.3}
+ {tstep + 502n} {vincm + 0.3} {tstep + 1u} {vincm + 0.3} {tstep + 1.002u} {vincm - 0.2425}
+ {tstep + 1.5u} {vincm - 0.2425} {tstep + 1.502u} {vincm - 0.3} {tstep + 2.3u} {vincm - 0.3})
rip vips vinp 1k
rin vins vinn 1k

* y alternates from 1 in cycle 0 and stays 0 from cycle 9
vy ys 0 pwl(0 {vdd} 505n {vdd} 507n 0 1005n 0 1007n {vdd} 1505n {vdd} 1507n 0 2005n 0 2007n {vdd}
+ 2505n {vdd} 2507n 0 3005n 0 3007n {vdd} 3505n {vdd} 3507n 0 4005n 0 4007n {vdd} 4505n {vdd} 4507n 0)
ry ys y 100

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

* x1 starts at zero, so that the alternating bit holds it between -0.3 V and 0. Each CMFB starts
* at its balance, with cmctrl and the refresh plates at vbn and the output plates at VCMO, read
* from an operating point first because both move with the corner.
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
