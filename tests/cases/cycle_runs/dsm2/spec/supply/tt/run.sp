* supply deck in brief
xdut VDD 0 vinp vinn vref ibias phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 dout modulator
.tran 1n 15u 0 2n
.end
