* korro_core: the Korro sensor core, the block that is drawn as one row.

.include korro_header.spice
.include korro_ring.spice
.include korro_squarer.spice

.subckt korro_core VDD VSS EN NLEAK PLEAK OUT
xhdr EN VDD VDDS VSS korro_header
xrng EN NLEAK PLEAK TAP VDDS VSS korro_ring
xsq  TAP OUT EN VDD VDDS VSS korro_squarer
* ---- estimated wire loads (until the core is drawn) ---------------------
* VDDS rail along the row (its MIM capacitor dominates), TAP from cell 3 to
* the squarer (about 40 um of metal 1), OUT to the macro's pin.
cwtap TAP VSS 3f
cwout OUT VSS 5f
* ---- end of estimated wire loads ---------------------------------------
.ends korro_core
