* korro_cell: reconfigurable stacked delay cell of the Korro leakage-timed ring.
* How each size was reached, with the runs and the attempts dropped, is in
* the Korro design notes ("History of the cell's sizes").

.subckt korro_cell A X Y K NBYP NTIE PBYPB VDDS VSS

* Junctions (R6): outer strip ad = 0.29 W, pd = W + 0.58; shared strip
* ad = 0.145 W, pd = 0.29; series gap ad = 0.105 W, pd = 0.21.

* ---- Stage 1, A -> X: stacked inverter with a footer (R8) ---------------
* Its trip for a falling A sets the timed swing S = VDDS - trip. S is the
* lvt pair's VSG plus the head's drop; it grows nearly in proportion to
* VDDS, which cancels the leak stack's DIBL (I ~ Y^0.9), and it must do so
* alike at 0 and 70 C: the trip's supply ratio S(1.95 V)/S(1.5 V) sets each
* edge's supply change (edges bench; Korro design notes, "The ring's supply
* balance over temperature"). The NAND's Y5 branch is a copy of this stage.
* The present sizes cut the crowbar through each leak edge (R8, design review
* U1) to about half with the ratio kept: the DC figure of merit, the stage's
* mean current while A falls from VDDS to the trip, 0.28 uA at tt, 27 C,
* 1.8 V and 0.51 uA at ff, 70 C, 1.95 V, against 0.49 and 0.90 uA with the
* former thin footer of L = 6 (stage-1 DC runs, Korro design notes, "The
* core's current: stage 1 with a thick-oxide footer").
* Head: lvt, gate VSS, L = 1.75. Its drop lifts S more at the slow-N corners
* than at fs, 70 C, which closes the ratio's spread over corners that the
* thick footer opens. (The former standard-Vt head of L = 8 over a footer of
* L = 19 moved the ratio 1.35 to 1.17 from 0 to 70 C, tt.)
xmph  ph VSS VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.75 ad=0.1218 as=0.0441 pd=1.0 ps=0.21
* Pair: lvt, L = 0.45: longer, for the footers' smaller current (in the
* DC study a longer pair kept its inversion level at less current), small
* gates on the previous cell's Y (3.75 fF on A at A = 1.8 V, tt, 27 C,
* against 4.23).
xmp1a p1 A ph   VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.45 ad=0.0441 as=0.0441 pd=0.21 ps=0.21
xmp1b X  A p1   VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.45 ad=0.1218 as=0.0441 pd=1.0 ps=0.21
* Input NMOS L = 0.4, the DC study's choice with the pair and footers here
* (at L = 0.15 fs's and sf's ratios were 0.10 to 0.16 apart).
xmn1a X  A n1   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.0441 pd=1.0 ps=0.21
xmn1b n1 A n2   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.0441 as=0.1218 pd=0.21 ps=1.0
* Footer, gates VDDS: a thick-oxide NMOS (L = 3) over a standard-Vt one
* (L = 3.5). The thick device's current climbs more steeply with VDDS, so S
* grows with supply as the leak stack's DIBL asks, at about half the former
* current (the trip's ratio within -0.005 to +0.027 of the former stage's
* at every corner, 0 to 70 C; its change from 0 to 70 C no larger); the thin
* one holds the corners together (a thick footer alone spreads the ratio
* 0.05 to 0.3 over corners). Each its own strip: the thick one in its hvi.
xmnf0 n2 VDDS nf VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xmnf1 nf VDDS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* ---- Stage 2, X -> Y: pull-up ------------------------------------------
* P-leak section next to VDDS (not on Y): two cut-off lvt PMOS, gates tied
* to VDDS, bypassed by xmpb (gate PBYPB, on in N_leak and Standard).
xmpl1 pl VDDS VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.21 pd=2.58 ps=0.21
xmpl2 pp VDDS pl   VDDS sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.21 as=0.58 pd=0.21 ps=2.58
xmpb  pp PBYPB VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
* Two series hvt PMOS, gates X, minimum size: one small p+ drain on Y. Their
* off leakage opposes the timing leak in N_leak; hvt keeps it under 1/20 of
* it (fs, 70 C: 2.3 pA against the stack's 0.8 nA; a standard-Vt pair leaks
* 0.5 nA and stalls the ring: "fs: the opposing PMOS leakage stalls the ring").
xmp2a p2 X pp VDDS sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.0
xmp2b Y  X p2 VDDS sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.0 ps=0.21

* ---- Stage 2, X -> Y: pull-down ----------------------------------------
* N-leak section on Y, gates tied to VSS: a top lvt NMOS of eight 11.2 um
* fingers (four shared drain strips on Y) over a bottom lvt NMOS six times
* wider (twenty-eight 19.2 um fingers). The wide bottom device holds the
* middle node nm near 20 mV (about 1.5 times the leakage per um of a 1:1
* stack, R1); only the top drains are on Y. The sizes set the leak current
* per fF of Y's fixed wiring: extracted ring at tt, 27 C, 1103.8 Hz (commit
* 5c0f506; "Layout of korro_core"). Fingers of 7 um and more are one BSIM4
* bin at L = 0.15.
* One instance each, one finger with m = mult = the finger count: two leak
* devices a cell in simulation, and the kit's corner shift taken from a
* finger's w, as drawn ("Merged fingers and the kit's corner shift"). mult
* sizes the one mismatch draw to the whole area. ad/as/pd/ps are a finger's
* share of the totals.
xmnl1 Y VSS nm VSS sky130_fd_pr__nfet_01v8_lvt w=11.2 l=0.15 mult=8 m=8 ad=1.62375 as=1.176 pd=0.29 ps=0.21
xmnl2 nm VSS nb VSS sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.15 mult=28 m=28 ad=2.784 as=2.784 pd=0.29 ps=0.29
* Bypass of the N-leak section, gate NBYP (on in P_leak and Standard).
* Minimum size standard-Vt: its off leakage adds under 1% to the stack's.
xmnb Y NBYP nb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
* Switch, gate X: cuts the pull-down while Y is pulled up (the bypassed
* modes need it). Below the stack, so its drain is not on Y.
xmn2 nb X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
* Foot tie, gate NTIE (N_leak only): holds nb at VSS while Y is high, so nm
* waits where the edge will start and a leak time does not grow with the
* wait before it ("fs: the leak stack's middle node remembered how long it
* waited"). Minimum size: it carries only leakage.
xmnt nb NTIE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* Keeper: once the next stage has tripped (K high) while X is still high,
* it pulls Y to VSS, ending the timed edge sharply (the next stage's crowbar,
* R8); X falls before Y is pulled up, so it never fights the pull-up.
* K device lvt, 1.3 um, L = 0.25: it snaps before the next X creeps far
* (fs, 1.95 V: 29 of 430 us at 1 um), its off leakage stays small against
* the stack's at 1.95 V (ff, L = 0.15 lifted the ring 5.6% from 1.8 to
* 1.95 V), and 1.3 um holds fs's supply change with the widened stack
* (supply bench, fs, schematic: 9.1% at 1 um, 7.0% at 1.3 um).
xmk1 Y K  nk  VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.25 ad=0.377 as=0.1365 pd=3.18 ps=0.21
xmk2 nk X VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.1365 as=0.377 pd=0.21 ps=3.18

.ends korro_cell
