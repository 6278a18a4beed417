* korro_header: power-gating header and supply filter of the Korro core.

.subckt korro_header EN VDD VDDS VSS

* EN restore, on VDD. The PMOS is high-Vt and long: with EN at a 1.6 V
* logic high and VDD at 1.95 V it sees Vsg = 0.35 V and must leak little.
xhrp enb EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xhrn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* Switch, n-well on VDD. W 0.42 / L 0.6: R_on about 25 kohm at tt 27 C,
* 20 kohm at ff 70 C 1.95 V and 40 kohm at ss 0 C 1.5 V, so
* R_on x C_VDDS >= 200 ns at every corner (ripple 10 MHz about 20 dB down)
* and the mean DC drop at 0.6 uA stays under 25 mV.
xhsw VDDS enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* Clamp: holds VDDS at VSS while EN is low (enb high).
xhcl VDDS enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* C_VDDS = six 30 x 30 um MIM capacitors (metal 3 / capm), about 10.8 pF:
* the ring's fast wave (five leak nodes of 33 to 38 fF, cell bench, snapped
* to 0 V and recharged to VDDS within 15 ns) droops VDDS by 33 to 52 mV p-p
* at 70 C and up to 65 mV at 0 C, 1.95 V (header bench, crossings); R_on x C
* sets the filter.
xhc1 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc2 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc3 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc4 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc5 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhc6 VDDS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends korro_header
