* BENCH SOURCES

* Defaults for a deck that sets nothing. tramp ramps the bench supply, vref and ibias from the share
* lead of their final levels (0: from nothing); tclk is the first rising edge of phi1.
.param tramp=1n lead=0 tclk=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

.subckt bench_sources vref ibias trim5 trim4 trim3 trim2 trim1 trim0

* bench supply for ibias and the logic levels
vbs vbs 0 pwl(0 {lead*vdd} {tramp} {vdd})

* vref through 100 Ohm
vrs vrs 0 pwl(0 {lead*0.6} {tramp} 0.6)
rrs vrs vref 100

* ibias: 10 uA pushed into the pin, 10 MOhm and 1 pF across the source
ibs vbs ibias pwl(0 {lead*10u} {tramp} 10u)
rbs vbs ibias 10meg
cbs vbs ibias 1p

* trim code pins
vt5 t5s 0 {b5*vdd}
rt5 t5s trim5 1k
vt4 t4s 0 {b4*vdd}
rt4 t4s trim4 1k
vt3 t3s 0 {b3*vdd}
rt3 t3s trim3 1k
vt2 t2s 0 {b2*vdd}
rt2 t2s trim2 1k
vt1 t1s 0 {b1*vdd}
rt1 t1s trim1 1k
vt0 t0s 0 {b0*vdd}
rt0 t0s trim0 1k
.ends bench_sources

* 2 MHz phases, 2 ns edges, 20 ns between one phase fully low and the other rising
.subckt bench_phases phi1 phi2
vp1 p1s 0 pulse(0 {vdd} {tclk} 2n 2n 226n 500n)
rp1 p1s phi1 100
vp2 p2s 0 pulse(0 {vdd} {tclk + 250n} 2n 2n 226n 500n)
rp2 p2s phi2 100
.ends bench_phases
