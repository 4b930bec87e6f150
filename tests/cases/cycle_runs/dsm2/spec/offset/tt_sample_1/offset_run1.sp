* offset run 1
xdut VDD 0 vinp vinn vref ibias phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 dout bit integrator_stage
.tran 1n 9.73e-06 0 1e-08
.end
