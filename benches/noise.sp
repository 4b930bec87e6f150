* noise: in-band input noise of the first integrator in phase 2, an estimate from .noise and kT/C
.include ../spice/cap_units.spice
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include include/loop_servo.spice
.include include/int1_wiring.spice
.include include/int1_parts.spice

.param ph=2

* ngspice runs no noise analysis under KLU, which the sign-off's options choose: this deck alone
* goes back to the sparse solver
.option sparse

vdd VDD 0 {vdd}
vrs vrs 0 0.6
rrs vrs vref 100
vbs vbs 0 {vdd}
ibs vbs ibias 10u
rbs vbs ibias 10meg
cbs vbs ibias 1p
xref vref VREFMID TRIMP TRIMN VCMO VDD 0 ref_ladder
xbias ibias vbp vbpc vbnc vbn VDD 0 bias_gen

* The noise of the summing nodes in closed loop is what Cs1 and the trim units carry into Ci1 at
* the end of phase 2. A source in series with one OTA input keeps sp and the OTA input apart.
vnota gp sp dc 0 ac 1
xc VDD VREFMID TRIMP TRIMN VCMO vref vbp vbpc vbnc vbn sp sn gp sn op on op on cm cm int1_parts
xs sp sn op on VREFMID servo_dm
xm cm op on VCMO vbn servo_cm

.noise v(sp,sn) vnota dec 20 1 10g

.control
set wr_singlescale
set wr_vecnames
run
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
