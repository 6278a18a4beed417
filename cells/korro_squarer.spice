* korro_squarer: starved Schmitt-trigger squarer with an output isolation gate.

.subckt korro_squarer IN OUT EN VDD VDDS VSS

* Starving devices: head PMOS (gate VSS) and foot NMOS (gate VDDS), L = 8:
* a few uA at most, for the few ns of each TAP edge.
xsh sh VSS VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.0441 pd=1.0 ps=0.21
xsf sf VDDS VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.0441 as=0.1218 pd=0.21 ps=1.0
* Schmitt core: series pairs on IN, feedback devices from the middle nodes,
* gate on the output z. Feedback of half the input pair's strength: 575 to
* 971 mV of hysteresis from 1.5 to 1.95 V (squarer bench, crossings).
xsp1 sp  IN sh   VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.21 ps=0.21
xsp2 z   IN sp   VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.0 ps=0.21
xsp3 sp  z  VSS  VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0441 as=0.1218 pd=0.21 ps=1.0
xsn1 z   IN sn   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.0 ps=0.21
xsn2 sn  IN sf   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.21 ps=0.21
xsn3 sn  z  VDDS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.0441 as=0.1218 pd=0.21 ps=1.0
* Inverter on VDDS, minimum size.
xsip zb z VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xsin zb z VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
* EN restore on VDD for the isolation gate (hvt, long PMOS: see the header).
xsep enb EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xsen enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
* Isolation NOR on VDD: OUT = not (zb or enb). Its PMOS pair is twice the
* minimum width to drive the controller's input and a short wire, and hvt:
* with EN low, zb sits at 0 V (VDDS clamped), so xsop1 is on and xsop2 alone
* holds off VDD; of standard Vt it leaked 19.8 of the core's 19.9 nA of
* standby (ff, 70 C, 1.95 V); hvt, 0.04 nA (schematic, transient, 50 to
* 100 us; Korro design notes, "Standby: the isolation NOR").
xsop1 on1 zb  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=1.42 ps=0.21
xsop2 OUT enb on1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=1.42 ps=0.21
xson1 OUT zb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xson2 OUT enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

.ends korro_squarer
