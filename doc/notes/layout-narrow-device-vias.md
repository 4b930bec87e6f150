# Vias of the narrow CMFB switches

The CMFB switches are 0.42 um wide, so a diffusion strip is shorter than a via pad, and the nfet's strips are only 0.48 um apart. Two faults followed in the first drawn rows:

- The gate via under the device sat 0.125 um from the strip vias above it, under the 0.14 um of metal2 spacing. Devices with a finger pitch under 0.6 um now take the gate via beside the first strip, on a metal1 extension of the lower gate contact.
- The upper gate contact of a device with both contacts stays unused, and the kit's PCell gives it too little metal1 for the minimum area. Narrow devices get a 0.5 um metal1 pad over each upper contact.

The strips of these devices use a via1 whose metal1 pad is stretched along the strip, as the kit's pad is wider than the gap between strips allows.
