* korro_cell: reconfigurable stacked delay cell of the Korro leakage-timed ring.
* Hand-written. Ports: A X Y K NBYP NTIE PBYPB VDDS VSS. Non-inverting, two
* stages. X is the stage-1 output (the ring's tap, and the previous cell's K);
* K is the next stage's stage-1 output (the keeper's gate, see below). NTIE
* is high in N_leak only (the ring's decoder): it ties the leak stack's foot
* to VSS so that every timed edge starts from the same inner node voltages.
*
*   N_leak   NBYP=0 PBYPB=0 NTIE=1 Y falls through the N-leak stack only (timed edge),
*                            rises through two on PMOS (fast edge).
*   P_leak   NBYP=1 PBYPB=1 NTIE=0 Y rises through the P-leak stack (timed), falls fast.
*   Standard NBYP=1 PBYPB=0 NTIE=0 both sections bypassed: an ordinary buffer.
*
* Timing (N_leak): t_leak = C_Y * S / I_leak, with I_leak the leakage of a
* stack of cut-off lvt NMOS whose gates are tied to VSS (nothing floats), C_Y
* the leak node's capacitance and S the swing from VDDS down to the next
* stage-1 trip. Frequency per um of top leak width: f = I' / (5 c' S)
* (design review R1): c' is set by the top device's own drain, so the top
* device is wide, drawn as fingers that share their drains, the bottom device
* is wider still (only the top drain is on Y), and every other device on Y is
* of minimum size.
*
* Junction geometry on every device (design review R6; kit rules):
*   outer contacted strip : ad = 0.29*W,  pd = W + 0.58
*   shared contacted strip: ad = 0.145*W, pd = 0.29   (half of the strip)
*   uncontacted, series   : ad = 0.105*W, pd = 0.21   (half of a 0.21 um gap)
* Perimeters exclude the gate edge (BSIM4 default).

.subckt korro_cell A X Y K NBYP NTIE PBYPB VDDS VSS

* ---- Stage 1, A -> X: stacked inverter with a long footer (R8) ----------
* Minimum-width input devices: Y of the previous cell sees four small gates.
* The PMOS pair is lvt (L = 0.35, the kit's least for lvt), so it trips with
* A well under a volt below VDDS: the timed swing S stays small (R1).
* Head (gate VSS, L = 2) and footer (gate VDDS, L = 19, about 2 uA; the
* kit's ss models fail to converge at L >= 19.9) starve the stage: the trip is where the degenerated
* PMOS pair carries the footer's current. The footer's current grows with
* VDDS as (VDDS - Vt)^2, so S grows with VDDS by about the share that the
* leak stack's DIBL adds to its current, and the two cancel (R2). The head
* sets that slope: a longer head raises it (doc/notes.md, ring supply runs).
* Both also bound the crowbar while A ramps, for one leak time in five (R8).
xmph  ph VSS VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.0441 pd=1.0 ps=0.21
xmp1a p1 A ph   VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0441 as=0.0441 pd=0.21 ps=0.21
xmp1b X  A p1   VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.0441 pd=1.0 ps=0.21
xmn1a X  A n1   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.0 ps=0.21
xmn1b n1 A n2   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.21 ps=0.21
xmnf  n2 VDDS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.0441 as=0.1218 pd=0.21 ps=1.0

* ---- Stage 2, X -> Y: pull-up ------------------------------------------
* P-leak section next to VDDS (not on Y): two cut-off lvt PMOS, gates tied
* to VDDS, bypassed by xmpb (gate PBYPB, on in N_leak and Standard).
xmpl1 pl VDDS VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.21 pd=2.58 ps=0.21
xmpl2 pp VDDS pl   VDDS sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.21 as=0.58 pd=0.21 ps=2.58
xmpb  pp PBYPB VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
* Two series PMOS, gates X: minimum size, so Y carries one small p+ drain;
* in N_leak their off-state leakage is the current that opposes the timing
* leak (kept under 1/20 of it, R6). High-Vt: at fs, 70 C a standard-Vt pair
* leaks 0.5 nA against the stack's 0.8 nA and stalls the ring; the hvt pair
* leaks 2.3 pA there (doc/notes.md).
xmp2a p2 X pp VDDS sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.0
xmp2b Y  X p2 VDDS sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.0 ps=0.21

* ---- Stage 2, X -> Y: pull-down ----------------------------------------
* N-leak section on Y: a top lvt NMOS of eight 7 um fingers (four shared
* drain strips on Y), gates tied to VSS, over a bottom lvt NMOS six times
* wider (twenty-eight 12 um fingers), gates tied to VSS. The wide bottom device
* holds the middle node nm near 20 mV, which raises the stack's leakage per
* um of top width about 1.5-fold over a 1:1 stack's (R1); only the top
* drains are on Y, and 7 um fingers sit in the kit's leakiest width bin.
* The price is DIBL: the stack's current rises about 25% from 1.5 to
* 1.95 V, which the swing's slope cancels (see stage 1).
* One instance each, with nf fingers: BSIM4 bins on the finger width W/nf,
* and one mismatch draw on the whole area is the fingers' mean (it keeps
* the simulation to two leak devices a cell). ad/as/pd/ps are the totals.
xmnl1 Y VSS nm VSS sky130_fd_pr__nfet_01v8_lvt w=56 nf=8 l=0.15 ad=8.12 as=5.88 pd=2.32 ps=1.68
xmnl2 nm VSS nb VSS sky130_fd_pr__nfet_01v8_lvt w=336 nf=28 l=0.15 ad=48.72 as=48.72 pd=8.12 ps=8.12
* Middle-node reset, gate A: holds nm at VSS while the cell waits (A high,
* X low, Y held high) and lets go as the edge starts (A snaps low when the
* previous keeper fires). nm's own time constant (its ~0.4 pF over the
* bottom device's conductance) is as long as a leak time, so without it nm
* drifted towards its Y-high level for as long as the cell waited, and
* each leak time depended on the wait before it: cell 1, pulled up just
* before its edge, took 219 us where cells 2 to 5 took 380 us (ring run at
* fs, 27 C, doc/notes.md). Reset, every edge starts from nm = 0. Minimum
* size; its gate adds 0.6 fF to the previous cell's C_Y.
xmnr nm A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
* Bypass of the N-leak section, gate NBYP (on in P_leak and Standard).
* Minimum size standard-Vt: its off leakage adds under 1% to the stack's.
xmnb Y NBYP nb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
* Switch, gate X: cuts the pull-down while Y is pulled up, which the
* bypassed modes (P_leak, Standard) need. Below the stack, so its own drain
* is not on Y.
xmn2 nb X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
* Foot tie, gate NTIE (N_leak only): keeps nb at VSS while Y is held high.
* With nb left floating there, the middle node nm rose on the stack's own
* leakage for as long as the cell waited, and the next edge could start
* only once nm had leaked back down through the cut-off bottom device: each
* leak time grew with the wait before it (doc/notes.md, fs). Tied, the
* stack carries its nA from the pull-up while Y is high, and nm sits where
* it will be when the edge starts. Minimum size: it carries only leakage.
xmnt nb NTIE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* Keeper: once the next stage has tripped (K high) while X is still high,
* pull Y to VSS. This ends the timed edge sharply, so the next stage-1 does
* not carry its crowbar current through the slow tail of Y (R8), and it
* never fights the pull-up: X falls before Y is pulled up. Minimum size,
* one small drain on Y.
xmk1 Y K  nk  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.0 ps=0.21
xmk2 nk X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.21 ps=1.0

.ends korro_cell
