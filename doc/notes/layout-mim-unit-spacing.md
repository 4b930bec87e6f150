# MIM unit array spacing

Three rules set the unit array's geometry, each found by Magic's DRC on a trial array of the 3.1 um PCell:

- A MIM top plate must keep about 1.3 um from metal3 that is not its own bottom plate (capm.11). The PCell's bottom plate runs 1.66 um beyond the top plate on the side of its own via, so at a column pitch of 6.0 um the next unit's plate came too close. The columns are 6.2 um apart, and the metal3 buses of the channels start 1.45 um from the dummy row's MIM.
- A via2 must keep 0.1 um from the MIM (capm.8). The bottom plates therefore drop to their metal2 tracks through the part of the plate beside the MIM, which leaves room for three tracks a half-column.
- A via4 drawn in the top cell over the PCell's own MIM contact is refused, because contacts may not overlap across the hierarchy. The dummies' top plates are therefore bridged on metal4 to their own bottom-plate via, and the active half-columns leave the array on metal4 in the gap to the next column instead of over the dummy row.
