* phase generator deck in brief, which holds no integrator
* (the modulator's phases, integrator1 not included)
xph phi1 phi2 y trim5 trim4 trim3 trim2 trim1 trim0 dout p1 p1b VDD VSS phase_gen
.tran 1n 2u 0 1n
.end
