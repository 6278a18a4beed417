* korro_header: power-gating header and supply filter of the Korro core.

.subckt korro_header EN VDD VDDS VSS

* EN restore, on VDD. The PMOS is high-Vt and long: with EN at a 1.6 V
* logic high and VDD at 1.95 V it sees Vsg = 0.35 V and must leak little.
xhrp enb EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xhrn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* Switch, n-well on VDD. W 0.84 / L 0.6: R_on about 12 kohm at tt 27 C,
* 10 kohm at ff 70 C 1.95 V and 20 kohm at ss 0 C 1.5 V; with C_VDDS about
* 21.8 pF, R_on x C_VDDS >= 200 ns at every corner (ripple at 10 MHz about
* 20 dB down), as with W 0.42 and half the MIM. The ring's stage-1 crowbar,
* a few uA for microseconds around each leak edge, sags VDDS by I x R_on
* whatever the MIM: with W 0.42 and twelve units the sag 10 us before the
* fast wave set the droop (54 mV, extracted, ff 0 C 1.95 V, a run that
* split VDDS by block; Korro design notes, "Droop: the crowbar's sag and the
* fast wave").
xhsw VDDS enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.6 ad=0.3654 as=0.3654 pd=1.84 ps=1.84

* Clamp: holds VDDS at VSS while EN is low (enb high).
xhcl VDDS enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* C_VDDS = twelve 30 x 30 um MIM capacitors (metal 3 / capm), about 21.8
* pF (19.3 pF at cap low), in two rows of six under the row. The ring's fast
* wave (all five leak nodes pulled up together at the start of each period)
* (within 60 ns of each other) draws about 0.7 pC from VDDS: with six units and W 0.42 it
* drooped VDDS by 63.7 to 84.4 mV p-p at 1.95 V (header bench, extracted, CI
* run of commit d49edc3) against the 50 mV budget; with twelve and W 0.84,
* 34.0 to 46.9 mV (CI run of commit 54928dd).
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
