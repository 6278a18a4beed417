* korro_header: power-gating header and supply filter of the Korro core.

.subckt korro_header EN VDD VDDS VSS

* EN restore, on VDD. The PMOS is high-Vt and long: with EN at a 1.6 V
* logic high and VDD at 1.95 V it sees Vsg = 0.35 V and must leak little.
xhrp enb EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xhrn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* Switch, n-well on VDD. W 1.26 / L 0.6: R_on about 8 kohm at tt 27 C; with
* C_VDDS about 32.7 pF, R_on x C_VDDS is that of W 0.84 with twelve MIM units
* (about 260 ns at tt, 27 C; ripple at 10 MHz about 20 dB down, R4). The
* ring's stage-1 crowbar, a few uA for microseconds around each leak edge,
* sags VDDS by I x R_on whatever the MIM: with the footer at L = 6 the
* crowbar about doubled, and W 0.84 with twelve units drooped VDDS by 63.7
* mV (extracted, ff, 0 C, 1.95 V) against the 50 mV budget; W 1.26 with
* eighteen units, 44.3 mV (the extracted netlist with these devices edited
* in; Korro design notes, "The ring's supply balance over temperature").
xhsw VDDS enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.6 ad=0.3654 as=0.3654 pd=1.84 ps=1.84

* Clamp: holds VDDS at VSS while EN is low (enb high).
xhcl VDDS enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* C_VDDS = eighteen 30 x 30 um MIM capacitors (metal 3 / capm), about 32.7
* pF (29 pF at cap low), in three rows of six under the row. The ring's fast
* wave (all five leak nodes pulled up together, within 60 ns, at the start of
* each period) draws about 0.7 pC from VDDS; with six units and W 0.42 it
* drooped VDDS by 63.7 to 84.4 mV p-p at 1.95 V (header bench, extracted, CI
* run of commit d49edc3), with twelve and W 0.84, 34.0 to 46.9 mV (CI run of
* commit 54928dd), before the footer's crowbar doubled.
xhc1 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc2 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc3 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc4 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc5 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc6 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc7 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc8 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc9 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc10 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc11 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc12 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc13 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc14 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc15 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc16 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc17 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc18 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends korro_header
