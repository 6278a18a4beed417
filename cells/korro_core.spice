* korro_core: the Korro sensor core, the block that is drawn as one row.

.include korro_header.spice
.include korro_ring.spice
.include korro_squarer.spice

.subckt korro_core VDD VSS EN NLEAK PLEAK OUT
xhdr EN VDD VDDS VSS korro_header
xrng EN NLEAK PLEAK TAP VDDS VSS y1 y2 y3 y4 y5 korro_ring
xsq  TAP OUT EN VDD VDDS VSS korro_squarer
.ends korro_core
