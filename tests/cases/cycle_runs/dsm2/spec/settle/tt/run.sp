* settle deck in brief
.include "cells.spice"
xi1 VDD 0 vinp vinn vref_i VREFMID TRIMP TRIMN VCMO vbp vbpc vbnc vbn
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ x1p x1n integrator1
.tran 0.2n 4.49u 0 0.5n
.end
