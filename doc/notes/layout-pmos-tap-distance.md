# PMOS rows of the first integrator too far from their taps

Magic's full rules in the sign-off's DRC flagged 138 places of 'P-diff distance to N-tap must be < 15.0um (LU.3)' in the first drawn first integrator. Each OTA row then had a single body tap under its gate tracks, and the PMOS source and cascode rows have 22.5 um fingers, so the far end of each finger lay about 25 um from the tap.

Rows whose fingers are wider than 10 um now get a second tap rail between the devices and their strip tracks, so that no diffusion is more than about 12 um from a tap. Both rails go to the row's body spine. DRC is clean since.
