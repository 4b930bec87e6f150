* phase_gen: delays of the delayed phases and the gaps they leave, with the modulator's switches as load
.include ../spice/cap_units.spice
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include include/bench_sources.spice

vdd VDD 0 {vdd}
xsrc vref ibias trim5 trim4 trim3 trim2 trim1 trim0 bench_sources
xclk phi1 phi2 bench_phases

* DUT

xdut phi1 phi2 y trim5 trim4 trim3 trim2 trim1 trim0 dout
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ tpos4 tpos3 tpos2 tpos1 tpos0 tposb4 tposb3 tposb2 tposb1 tposb0
+ tneg4 tneg3 tneg2 tneg1 tneg0 tnegb4 tnegb3 tnegb2 tnegb1 tnegb0
+ tmid4 tmid3 tmid2 tmid1 tmid0 tmidb4 tmidb3 tmidb2 tmidb1 tmidb0
+ VDD 0 phase_gen
cdout dout 0 20f

* REFERENCES AND BIASES

rwref vref vref_i sky130_fd_pr__res_generic_m4 w=2 l=200
xref vref_i VREFMID TRIMP TRIMN VCMO VDD 0 ref_ladder
xbias ibias vbp vbpc vbnc vbn VDD 0 bias_gen

* LOADS

* Both switch networks with their trim array, both CMFBs and the comparator, as in the modulator.
* The OTAs are left out: 1 kOhm to bench sources holds each summing node at VREFMID and each
* output at its common mode, so every switch gate sees the channel voltages of the running loop.
vsum vsum 0 0.3
vcmo vcmo_s 0 {vdd/2}
vcmc vcmc 0 0.64
vin vin_s 0 0.3
rinp vin_s vinp 1k
rinn vin_s vinn 1k

xn1 VDD 0 vinp vinn vref_i VREFMID TRIMP TRIMN
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ tpos4 tpos3 tpos2 tpos1 tpos0 tposb4 tposb3 tposb2 tposb1 tposb0
+ tneg4 tneg3 tneg2 tneg1 tneg0 tnegb4 tnegb3 tnegb2 tnegb1 tnegb0
+ tmid4 tmid3 tmid2 tmid1 tmid0 tmidb4 tmidb3 tmidb2 tmidb1 tmidb0
+ sp1 sn1 x1p x1n int1_network
rs1p sp1 vsum 1k
rs1n sn1 vsum 1k
rx1p x1p vcmo_s 1k
rx1n x1n vcmo_s 1k
xcmfb1 x1p x1n cmc1 VCMO vbn p1 p1b p2 p2b VDD 0 cmfb_sc
rcmc1 cmc1 vcmc 10k

xn2 VDD 0 x1p x1n vref_i VREFMID p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ sp2 sn2 x2p x2n int2_network
rs2p sp2 vsum 1k
rs2n sn2 vsum 1k
xcmfb2 x2p x2n cmc2 VCMO vbn p1 p1b p2 p2b VDD 0 cmfb_sc
rcmc2 cmc2 vcmc 10k

* Wiring of the phase and DAC select routes across both integrators (estimates). The trim selects
* stay within the trim array and get none.
cwp1 p1 0 40f
cwp1b p1b 0 40f
cwp1d p1d 0 40f
cwp1db p1db 0 40f
cwp2 p2 0 40f
cwp2b p2b 0 40f
cwp2d p2d 0 40f
cwp2db p2db 0 40f
cwdp dacp 0 30f
cwdpb dacpb 0 30f
cwdn dacn 0 30f
cwdnb dacnb 0 30f

* x2 alternates +-50 mV each cycle through OTA2's 5 kOhm, so the comparator drives y as in the loop
vx2p x2ps 0 pulse({vdd/2 - 0.025} {vdd/2 + 0.025} 300n 2n 2n 498n 1u)
vx2n x2ns 0 pulse({vdd/2 + 0.025} {vdd/2 - 0.025} 300n 2n 2n 498n 1u)
rx2p x2ps x2p 5k
rx2n x2ns x2n 5k
xcmp x2p x2n p1 y yb VDD 0 strongarm

.save v(p1) v(p1d) v(p2) v(p2d)
.tran 0.1n 1.1u 0 0.2n

* MEASURES

* Second cycle: phi1 rises at 0.5 us and falls at 0.73 us, phi2 rises at 0.75 us.
.meas tran p1_fall trig v(p1) val={vdd/2} fall=2 targ v(p1d) val={vdd/2} fall=2
.meas tran p1_rise trig v(p1) val={vdd/2} rise=2 targ v(p1d) val={vdd/2} rise=2
.meas tran p2_fall trig v(p2) val={vdd/2} fall=2 targ v(p2d) val={vdd/2} fall=2
.meas tran p2_rise trig v(p2) val={vdd/2} rise=2 targ v(p2d) val={vdd/2} rise=2
.meas tran p1d_to_p2 trig v(p1d) val={vdd/2} fall=2 targ v(p2) val={vdd/2} rise=2
.meas tran p2d_to_p1 trig v(p2d) val={vdd/2} fall=2 targ v(p1) val={vdd/2} rise=3
.meas tran p1d_fall_edge trig v(p1d) val={0.9*vdd} fall=2 targ v(p1d) val={0.1*vdd} fall=2
.meas tran p2d_fall_edge trig v(p2d) val={0.9*vdd} fall=2 targ v(p2d) val={0.1*vdd} fall=2

.meas tran delay_p1_fall_ns param='p1_fall*1e9'
.meas tran delay_p1_rise_ns param='p1_rise*1e9'
.meas tran delay_p2_fall_ns param='p2_fall*1e9'
.meas tran delay_p2_rise_ns param='p2_rise*1e9'
.meas tran gap_p1d_p2_ns param='p1d_to_p2*1e9'
.meas tran gap_p2d_p1_ns param='p2d_to_p1*1e9'
.meas tran edge_p1d_ns param='p1d_fall_edge*1e9'
.meas tran edge_p2d_ns param='p2d_fall_edge*1e9'
.end
