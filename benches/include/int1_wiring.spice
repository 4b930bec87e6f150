* WIRING OF THE DRAWN FIRST INTEGRATOR

* Lumped from its extraction (Magic, capacitance only), for benches that simulate the first integrator's
* schematic: the MIM fringe of Ci1 between summing node and output, and the rest of each net to ground.
* The plates inside the network keep only their schematic capacitance.
.subckt int1_wiring sp sn x1p x1n
cfp sp x1p 156f
cfn sn x1n 157f
cwsp sp 0 276f
cwsn sn 0 281f
cwop x1p 0 668f
cwon x1n 0 663f
.ends int1_wiring
