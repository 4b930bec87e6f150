* startup: modulator from a supply ramp, cycles until both output common modes hold
.include ../spice/modulator.spice
.include include/bench_sources.spice

* 5 us ramp of supply, vref and ibias, clocks from the end of the ramp, then 25 cycles
.param tramp=5u tclk=5u vin=0

vdd VDD 0 pwl(0 0 {tramp} {vdd})
xsrc vref ibias trim5 trim4 trim3 trim2 trim1 trim0 bench_sources
xclk phi1 phi2 bench_phases
* inputs through 1 kOhm about 0.3 V
vsp vips 0 {0.3 + vin/2}
rip vips vinp 1k
vsn vins 0 {0.3 - vin/2}
rin vins vinn 1k

xdut VDD 0 vinp vinn vref ibias phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 dout modulator
cdout dout 0 20f

.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.tran 1n 17.5u 0 2n uic

.control
set wr_singlescale
set wr_vecnames
run
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
wrdata startup.dat cm1 cm2
.endc
.end
