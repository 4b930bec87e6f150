# Trim search restarted by a held start

trim_sar took start as a level. With start held high, the idle search saw it again at the edge after done rose, began a second search and cleared the code to 0, so a controller that raises start and waits for done would read done low and the trim at code 0 for another 28.9 ms, and never see a settled code while start stays high.

A search now begins only on a rising start. The register start_held keeps start from the last edge, and the idle search starts when start is high and start_held is low. Reset clears start_held, so a start already high when reset is released still starts one search. The timing from the edge that takes start to done is unchanged at 57,806 cycles.

The logic bench's case held_start_minus_3p1 holds start high from the first edge on and requires done, busy and the code to stay for 100 cycles after done. On the level-sensitive logic it failed (model, RTL, `tclsh scripts/logic_bench.tcl` by hand), and it passes on the edge-started logic.
