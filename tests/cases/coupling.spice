* integrator1 and a cell beside it, with the wiring capacitors of the top plates, summing nodes and trim buses
.subckt other a b
C0 xnet_tsp VSS 100f
.ends other
.subckt integrator1 VDD VSS sp sn
X0 xnet_tsp xnet_bsp sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
X1 xnet_tsn xnet_bsn sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
C1 xnet_tsp VSS 10f
C2 VSS xnet_tsp 0.5f
C3 xnet_tsp sp 5f
C4 xnet_tsp xnet_bsp 20f
C5 xnet_tsn xnet_tsp 3f
C7 xnet_tsp xnet_xtrim_top_n 1.5e-15
C8 xnet_tsn VSS 9f
C9 sn xnet_tsn 5f
C10 xnet_tsn xnet_bsn 20f
C12 xnet_xtrim_top_p xnet_tsn 1.2f
C13 sp xnet_tsn 0.4f
C15 sp xnet_xtrim_top_p 2f
C16 sp xnet_xtrim_top_n 0.3f
C17 sn xnet_tsp 0.2f
C19 sn xnet_xtrim_top_n 2.5f
C20 sn xnet_xtrim_top_p 0.3f
C21 xnet_xtrim_bottom_p0 xnet_xtrim_top_p 1.9f
C22 xnet_xtrim_bottom_p0 xnet_tsp 0.3f
C23 xnet_xtrim_bottom_p0 xnet_xtrim_top_n 0.1f
C24 xnet_xtrim_bottom_n0 xnet_xtrim_top_n 2.7f
C25 xnet_xtrim_bottom_n0 xnet_tsn 0.3f
C26 xnet_xtrim_bottom_p1 xnet_xtrim_top_p 4f
C27 xnet_xtrim_bottom_n1 xnet_xtrim_top_n 4.05f
C28 xnet_xtrim_bottom_p2 xnet_xtrim_top_p 6f
C29 xnet_xtrim_bottom_n2 xnet_xtrim_top_n 6f
C30 xnet_xtrim_bottom_p3 xnet_xtrim_top_p 12f
C31 xnet_xtrim_bottom_n3 xnet_xtrim_top_n 12f
C32 xnet_xtrim_bottom_p4 xnet_xtrim_top_p 24f
C33 xnet_xtrim_bottom_n4 xnet_xtrim_top_n 24f
C34 xnet_xtrim_bottom_n4 xnet_xtrim_top_p 0.2f
C35 xnet_xtrim_top_p xnet_xtrim_top_n 0.7f
C36 xnet_bsp VSS 4f
C37 xnet_bsn VSS 4f
.ends integrator1
