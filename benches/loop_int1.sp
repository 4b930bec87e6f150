* loop_int1: differential and common-mode loop gain of OTA1 in the first integrator, both phases
.include ../spice/cap_units.spice
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include include/loop_servo.spice

* ph selects the static switch configuration: 2 integrates, 1 holds
.param ph=2

* THE FIRST INTEGRATOR, WITH ITS SUMMING NODES, OUTPUTS AND CMFB CONTROL BROUGHT OUT
.include include/int1_wiring.spice
.include include/int1_parts.spice
.subckt loop_parts VDD VREFMID TRIMP TRIMN VCMO vref vbp vbpc vbnc vbn
+ snetp snetn otap otan xnetp xnetn xotap xotan cmf cmo
xp VDD VREFMID TRIMP TRIMN VCMO vref vbp vbpc vbnc vbn
+ snetp snetn otap otan xnetp xnetn xotap xotan cmf cmo int1_parts
.ends loop_parts

.include include/loop_copies.spice

.ac dec 20 1k 10g

.control
set wr_singlescale
set wr_vecnames
foreach phase 2 1
  alterparam ph=$phase
  reset
  run
  let gl = -(v(s2p) - v(s2n))*(v(o1p) - v(o1n))
  let a = i(vi3p) - i(vi3n)
  let b = v(g3p) - v(g3n)
  let c = i(vi4p) - i(vi4n)
  let d = v(g4p) - v(g4n)
  let grr = -1/(1 - 1/(2*(a*d - b*c) + b + c))
  let acm = i(vi5)
  let bcm = v(g5)
  let ccm = i(vi6)
  let dcm = v(g6)
  let gcm = -1/(1 - 1/(2*(acm*dcm - bcm*ccm) + bcm + ccm))
  wrdata loop_p{$phase}.dat gl grr gcm
end
.endc
.end
