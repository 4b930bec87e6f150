# dc error scaled by the reference inside the macro

The dc bench scaled the bitstream's average by vref_i, the reference measured inside the macro after the bench's 100 Ohm source resistance and the route. The ladder draws about 20 uA from that node, so vref_i sits about 2 mV below the 0.6 V source, and a figure scaled by it leaves out the gain error that the ladder's own load puts on every conversion. At 0.3 V in that error is about 0.18% of full scale, which the figure could not show.

error_pct_fs now takes the average against the bench's 0.6 V source, which is what a user of the macro applies, and error_internal_pct_fs gives the figure against vref_i beside it. The dc bench at tt (extracted first integrator, code 0, run by hand) gives error_pct_fs 0.1696 and error_internal_pct_fs 0.0113 on the same bitstream, with vref_i at 0.597837 V.
