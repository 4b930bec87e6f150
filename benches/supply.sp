* supply: average supply current of the running modulator
.include ../spice/modulator.spice
.include include/bench_sources.spice

.param vin=0.3

vdd VDD 0 {vdd}
xsrc vref ibias trim5 trim4 trim3 trim2 trim1 trim0 bench_sources
xclk phi1 phi2 bench_phases
* inputs through 1 kOhm about 0.3 V
vsp vips 0 {0.3 + vin/2}
rip vips vinp 1k
vsn vins 0 {0.3 - vin/2}
rin vins vinn 1k

xdut VDD 0 vinp vinn vref ibias phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 dout modulator
cdout dout 0 20f

* integrator states start at their common mode
.ic v(xdut.x1p)={vdd/2} v(xdut.x1n)={vdd/2} v(xdut.x2p)={vdd/2} v(xdut.x2n)={vdd/2}

.save i(vdd)
.tran 1n 15u 0 2n

* 20 whole cycles after 10 cycles of running in
.meas tran idd_avg avg i(vdd) from=5u to=15u
.meas tran idd_ua param='-idd_avg*1e6'
.end
