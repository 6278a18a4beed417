* korro_ring: five korro_cell and one stacked NAND2 (EN, Y5) in a ring, with the mode decoder

.include korro_cell.spice

.subckt korro_ring EN NLEAK PLEAK TAP VDDS VSS Y1 Y2 Y3 Y4 Y5

* ---- the five cells (A X Y K NBYP NTIE PBYPB VDDS VSS) -----------------
xc1 a1 x1 y1 x2 nbyp ntie pbypb VDDS VSS korro_cell
xc2 y1 x2 y2 TAP nbyp ntie pbypb VDDS VSS korro_cell
xc3 y2 TAP y3 x4 nbyp ntie pbypb VDDS VSS korro_cell
xc4 y3 x4 y4 x5 nbyp ntie pbypb VDDS VSS korro_cell
xc5 y4 x5 y5 a1 nbyp ntie pbypb VDDS VSS korro_cell
* Cell 3's X is TAP, and so cell 2's keeper gate.

* ---- stacked NAND2: a1 = not (EN and Y5) -------------------------------
* Y5 branch: a copy of the cell's stage 1 (head, pair, input NMOS, footer),
* so Y5 sees the same gate load and trip as Y1 to Y4 (design review S3).
* The layout draws it with the cell's stage-1 code.
* EN's devices sit in parallel (PMOS) and in series (NMOS) with the branch.
xnh  nh  VSS VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.75 ad=0.1218 as=0.0441 pd=1.0 ps=0.21
xnp1 np1 y5  nh   VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.45 ad=0.0441 as=0.0441 pd=0.21 ps=0.21
xnp2 a1  y5  np1  VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.45 ad=0.1218 as=0.0441 pd=1.0 ps=0.21
xnpe a1  EN  VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xnn1 a1  y5  nn1  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.0441 pd=1.0 ps=0.21
xnn2 nn1 y5  nn2  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.0441 as=0.0441 pd=0.21 ps=0.21
xnne nn2 EN  nn3  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.0
xnnf0 nn3 VDDS nnf VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xnnf1 nnf VDDS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* ---- decoder on VDDS: NBYP = not NLEAK, PBYPB = PLEAK restored ---------
* Minimum inverters; the two for PBYPB restore a logic-supply high to VDDS
* so the PMOS bypass is fully off in P_leak.
xdp1 nbyp NLEAK VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xdn1 nbyp NLEAK VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xdp2 plb  PLEAK VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xdn2 plb  PLEAK VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xdp3 pbypb plb  VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xdn3 pbypb plb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* NTIE = NOR(NBYP, PBYPB): high in N_leak only, where it ties each cell's
* leak stack foot to VSS. Not in the reserved mode 11, where Y rises on the
* P-leak stack and a tied N-leak stack would oppose it.
xdp4 nt1  nbyp  VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.0 ps=0.21
xdp5 ntie pbypb nt1  VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.0
xdn4 ntie nbyp  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xdn5 ntie pbypb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

.ends korro_ring
