# Korro: a leakage-timed die-temperature sensor for SKY130

Korro is a die-temperature sensor macro for a wearable health-monitoring SoC,
on SKY130's 1.8 V devices, for the skin-temperature and battery-charging
loops: after a two-point trim at 20 and 60 C it is specified to ±2.0 C from
0 to 70 C, at 1.5 to 1.95 V. A ring of five reconfigurable stacked delay
cells oscillates at a frequency set by the subthreshold leakage of stacks of
cut-off transistors whose gates are tied to a rail, so ln F = a_T/T + b_T.
A controller counts a 4 MHz reference over two ring periods; a converter on
the same clock turns each count into degrees on chip (Q8.8, by the two-point
trim or by a one-point trim with b_T held), and the product code fits a_T and
b_T from the two trim counts and converts codes to degrees in software.

```
 VDD ──► korro_header ──VDDS──► korro_ring (5 × korro_cell + enable NAND) ──TAP = X3──► korro_squarer ──OUT──► korro_ctrl (SystemVerilog)
 EN ───►  (PMOS switch + 32.7 pF  NLEAK, PLEAK ──► decoder ─► NBYP, PBYPB            (starved Schmitt,        4 MHz reference, 20-bit count
           MIM low-pass, clamp)                                                       VDD isolation NOR)       of two ring periods, trim registers
                    └──────────────────────── korro_core (cells/korro_core.spice) ─────────────────────┘
```

The cell (cells/korro_cell.spice) is the technique that sets Korro apart. Its
second stage pulls its output Y down only through a stack of two cut-off lvt
NMOS, whose gates are tied to VSS. A narrow top device sits over a bottom
device six times wider, whose foot is tied to VSS in N_leak. The stack is
bypassed by a switch in the P_leak and Standard configurations. A keeper
ends each timed edge once the next stage has tripped. The stack's current
grows nearly in proportion to its drain voltage at every corner, so a
first stage whose trip makes the timed swing grow nearly in proportion to
the supply holds the leak time from 1.5 to 1.95 V. It must do so at every
temperature: the first stage's lvt pair runs near strong inversion at its
trip, fed through a footer of a thick-oxide NMOS over a thin one whose
current climbs steeply with the supply, so the swing's growth with supply
hardly moves from 0 to 70 C at about half the crowbar current of a thin
footer alone (Korro design notes, "vsupply: the trip's slope against the
stack's shape", "The ring's supply balance over temperature" and "The
core's current: stage 1 with a thick-oxide footer").

## Blocks, ports and modes

| Block (file) | Ports | What |
|---|---|---|
| korro_cell (cells/korro_cell.spice) | A X Y K NBYP NTIE PBYPB VDDS VSS | Non-inverting two-stage cell. X: stage-1 output (the tap, and the previous cell's K). Y: leak node. K: the next stage's X, the keeper's gate. |
| korro_ring (cells/korro_ring.spice) | EN NLEAK PLEAK TAP VDDS VSS Y1 Y2 Y3 Y4 Y5 | Five cells and a stacked NAND2 (EN, Y5): eleven inversions. TAP = X3, high for about three leak times and low for two. Y1 to Y5, the leak nodes, are ports only so that korro_core names them (y1 to y5) alike on the schematic and the extracted netlist, where the benches probe them; nothing outside the ring connects to them. |
| korro_header (cells/korro_header.spice) | EN VDD VDDS VSS | EN restored on VDD; PMOS switch (W 1.26 / L 0.6) VDD to VDDS with 32.7 pF of MIM (eighteen units): a low-pass filter; clamp holds VDDS at VSS while EN is low. |
| korro_squarer (cells/korro_squarer.spice) | IN OUT EN VDD VDDS VSS | Starved Schmitt trigger on VDDS, inverter, NOR on VDD holding OUT low while EN is low. OUT = not TAP. |
| korro_core (cells/korro_core.spice) | VDD VSS EN NLEAK PLEAK OUT | Header, ring and squarer: the drawn block. |
| korro_ctrl (rtl/korro_ctrl.sv) | clk rst_n start cfg[1:0] ring trim_we trim_sel trim_d[19:0] -> en nleak pleak busy done err fin count[19:0] trim20[19:0] trim60[19:0] | The counting controller, 4 MHz reference domain. fin: one cycle at the end of every run, a start refused for its cfg included. |
| korro_conv (rtl/korro_conv.sv) | clk rst_n go clr cnt_err mode count[19:0] trim20[19:0] trim60[19:0] c1_we t1_we cal_d[19:0] -> busy done err temp[15:0] c1[19:0] t1[15:0] | Count to degrees: temp in Q8.8 (LSB 1/256 C, -128 to +127.996 C). mode 0: the two-point law through trim20 and trim60; mode 1: T = T1 (L* - log c1) / (L* - log c), b_T held at the design's value, c1 and T1 (default 40.0 C) written by the host. A base-2 logarithm (leading one, 64-entry fraction table, linear interpolation), one shared shift-add multiplier and one restoring divider: 76 reference cycles from go to done. err: a flagged count, unset, equal or swapped trims, c1 unset, a result outside Q8.8. |
| korro_digital (rtl/korro_digital.sv) | korro_ctrl's pins, and mode c1_we t1_we (data on trim_d) -> korro_ctrl's outputs, tbusy tdone terr temp[15:0] c1[19:0] t1[15:0] | korro_ctrl and korro_conv as one block: fin starts the conversion, busy's rise clears the last result; tdone 77 reference cycles after done. The block that goes through the flow. |

Modes (korro_ring's decoder; korro_ctrl's cfg):

| cfg | NLEAK PLEAK | NBYP PBYPB NTIE | Mode | Timed edge |
|---|---|---|---|---|
| 01 | 1 0 | 0 0 1 | N_leak, the sensor's mode | Y falls through the N-leak stack; rises through two on PMOS |
| 10 | 0 1 | 1 1 0 | P_leak | Y rises through the P-leak stack; falls fast |
| 00 | 0 0 | 1 0 0 | Standard (controller: err at once) | none: an ordinary buffer ring |
| 11 | 1 1 | 0 1 0 | reserved (controller: err at once) | both edges leak |

Controller sequence: IDLE; on a start rise, POWER (en = 1 for 128 reference
cycles); SETTLE (3 ring rises skipped); COUNT (reference cycles from ring rise
k to k+2: count = 2 f_ref / F within 1 LSB); DONE (en = 0, count held, done = 1
until the next start). cfg is latched at start. err (cleared by the next
start): cfg 00 or 11; no ring edge for 2^20 cycles; count at 2^20 - 1; count
below 32. ring and start pass two synchroniser flops; rst_n asserts at once
and releases through two flops; every output is a flop with a reset value.
trim_we (one cycle) writes trim_d into trim20 (trim_sel = 0) or trim60.

In ngspice the controller and converter run in d_cosim
(rtl/korro_digital_cosim.sv), with one input vector din[30:0] = {mode, t1_we,
c1_we, trim_d, trim_sel, trim_we, ring, cfg, start, rst_n, clk} and the
outputs tout[18:0] = {temp, terr, tdone, tbusy}, dout[25:0] = {count, err,
done, busy, pleak, nleak, en}, then trim20, trim60, c1 and t1, each most
significant bit first. No port is wider than 32 bits: ngspice's Icarus shim
carries a port in one 32-bit word, and a wider output port hung the run
(Korro design notes, "korro_conv"). rtl/korro_ctrl_cosim.sv wraps korro_ctrl
alone the same way (the reference-path and demo decks).

## Results

Figures of the core are on its extracted netlist (korro_core drawn by
layout/korro_core.py; Magic's extraction, capacitance only, with parallel
fingers merged by layout/fingers.py into one finger with m). Every row comes
from `signoff run signoff/korro.toml` in .ci/run on a clean clone of commit
6e0cdc4, 2026-12-26 (01:00 to 01:42 UTC, 42.1 minutes on 8 cores, exit 0):
SIGNOFF PASS on korro.toml (spec 34 of 34, goals 1 of 1, faults 4 of 4) and
on korro_core.toml, lef included. The table is generated from that run's
values by doc/plots.py, the same as in doc/datasheet.md. The locked limits
are in signoff/korro.limits.toml; the rows from resolution on are the
project's own (signoff/korro.toml). signoff/pending lists the stretch rows
missed, sigma_T at ff_hot (outside CI), the design review's U6 to U8, and
the run time over the budget of 40 minutes (Korro design notes, "CI's run
time").
The same run caught the five planted faults: nleak_svt (f27_tt 33.2 Hz),
footer_short (the thin footer 0.35 um long: vsupply 8.56 % at ff_hot),
live_cfg (8 logic failures), conv_lut_entry (a fraction-table entry off: 40
logic failures) and, in korro_core's run, y_via (LVS).

<!-- results table: generated by doc/plots.py from the values of clean-clone CI run of commit 6e0cdc4 -->
| Row | Limit | Worst | Least to greatest | Worst at | Source | Status |
|---|---|---|---|---|---|---|
| code_70c | >= -1 and <= 1 LSB | 0.692 LSB | -0.074 to 0.692 | ss_cold temp=70 vdd=1.8 | extracted core, controller in d_cosim | met |
| ripple | <= 1 % | 0.02418 % | 0.003976 to 0.02418 | ss_cold temp=70 vdd=1.8 | extracted core | met |
| terr | >= -2 and <= 2 C | -0.1282 C | -0.1282 to 0.0626 | ff_hot vdd=1.8 | extracted core | met |
| terr_mismatch | >= -2.5 and <= 2.5 C | -0.0362 C | -0.0362 to 0.0155 | tt vdd=1.8 sample 25 | extracted core | met |
| startup | <= 3 periods | 0.9112 periods | 2.479e-05 to 0.9112 | ff_hot temp=70 vdd=1.95 | extracted core | met |
| vsupply | <= 8 % | 4.08 % | 2.495 to 4.08 | ff_hot temp=27 | extracted core | met |
| idd | <= 1 uA | 0.3665 uA | 0.3665 to 0.3665 | tt temp=27 vdd=1.8 | extracted core | met |
| f27_tt | >= 1000 and <= 3000 Hz | 1067 Hz | 1067 to 1067 | tt | extracted core | met |
| f0_range | >= 8 Hz | 25.54 Hz | 25.54 to 1060 | ss_cold temp=0 | extracted core | met |
| model_fit | >= -3 and <= 3 % | -0.159 % | -0.159 to 0.1536 | ff_hot | model against the extracted core | met |
| terr_stretch | >= -1 and <= 1 C | -0.1282 C | -0.1282 to 0.0626 | ff_hot vdd=1.8 | extracted core | met (stretch) |
| vsupply_stretch | <= 3 % | 2.495 % | 2.495 to 2.495 | tt temp=27 | extracted core | met (stretch) |
| logic_checks | >= 20  | 1.433e+04  | 1.433e+04 to 1.433e+04 | tt | controller and converter: Icarus, and ngspice with the model | met |
| logic_failures | <= 0  | 0  | 0 to 0 | tt | controller and converter: Icarus, and ngspice with the model | met |
| logic_reset_x | <= 0  | 0  | 0 to 0 | tt | controller and converter: Icarus, and ngspice with the model | met |
| flow_setup | >= 0 ns | 9.271 ns | 9.271 to 9.271 | tt | controller and converter's routed layout (ORFS) | met |
| flow_hold | >= 0 ns | 0.0954 ns | 0.0954 to 0.0954 | tt | controller and converter's routed layout (ORFS) | met |
| flow_route | <= 0  | 0  | 0 to 0 | tt | controller and converter's routed layout (ORFS) | met |
| flow_derate | >= 5 % | 5 % | 5 to 5 | tt | controller and converter's routed layout (ORFS) | met |
| resolution | <= 0.02 K | 0.009208 K | 0.005615 to 0.009208 | tt temp=70 vdd=1.8 | extracted core, seeded sources across the leak stacks | met |
| resolution_stretch | <= 0.005 K | 0.009208 K | 0.005615 to 0.009208 | tt temp=70 vdd=1.8 | extracted core, seeded sources across the leak stacks | missed (stretch) |
| resolution_27 | <= 0.02 K | 0.006835 K | 0.006835 to 0.006835 | tt temp=27 vdd=1.8 | extracted core, seeded sources across the leak stacks | met |
| energy_core | <= 8 nJ | 3.8 nJ | 3.8 to 3.8 | tt temp=27 vdd=1.8 | extracted core, korro_ctrl's schedule from its RTL | met |
| energy_core_stretch | <= 1 nJ | 3.8 nJ | 3.8 to 3.8 | tt temp=27 vdd=1.8 | extracted core, korro_ctrl's schedule from its RTL | missed (stretch) |
| out_high | >= 500 ns | 5033 ns | 5033 to 1.298e+05 | ff_hot temp=70 vdd=1.5 | extracted core | met |
| out_low | >= 500 ns | 9366 ns | 9366 to 2.126e+05 | ff_hot temp=70 vdd=1.5 | extracted core | met |
| vdds_filter | <= -20 dB | -22.93 dB | -26.78 to -22.93 | ff_hot temp=0 vdd=1.95 | extracted core | met |
| vdds_drop | <= 30 mV | 7.438 mV | 2.066 to 7.438 | ff_hot temp=70 vdd=1.95 | extracted core | met |
| vdds_droop | <= 50 mV | 36.41 mV | 25.74 to 36.41 | ff_hot temp=0 vdd=1.95 | extracted core | met |
| vsupply_temp | <= 8 % | 5.8 % | 1.453 to 5.8 | sf temp=70 | extracted core | met |
| vsupply_temp_stretch | <= 3 % | 5.8 % | 1.453 to 5.8 | sf temp=70 | extracted core | missed (stretch) |
| terr_supply | >= -2 and <= 2 C | -0.7589 C | -0.7589 to 0.6875 | sf vdd=1.8 | extracted core | met |
| terr_supply_stretch | >= -1 and <= 1 C | -0.7589 C | -0.7589 to 0.6875 | sf vdd=1.8 | extracted core | met (stretch) |
| onepoint | >= -2 and <= 2 C | -1.051 C | -1.051 to 0.9618 | sf vdd=1.8 | extracted core | met |
| onepoint_mismatch | >= -2 and <= 2 C | -0.1829 C | -0.1829 to 0.0992 | tt vdd=1.8 sample 25 | extracted core | met |
| onepoint_stretch | >= -1 and <= 1 C | -1.051 C | -1.051 to 0.9618 | sf vdd=1.8 | extracted core | missed (stretch) |
| conv_err | <= 0.02 C | 0.00258 C | 0.00258 to 0.00258 | tt | controller and converter: Icarus, and ngspice with the model | met |
| degrees_err | <= 0.02 C | 0.00239 C | 0.00239 to 0.00239 | tt | controller and converter: Icarus, and ngspice with the model | met |
| conv_latency | <= 100 cycles | 76 cycles | 76 to 76 | tt | controller and converter: Icarus, and ngspice with the model | met |
| idd_all | <= 1 uA | 0.9495 uA | 0.057 to 0.9495 | ff_hot temp=70 vdd=1.95 | extracted core | met |
| standby | <= 5 nA | 0.03783 nA | 0.004636 to 0.03783 | ff_hot temp=70 vdd=1.95 | extracted core | met |
| standby_stretch | <= 1 nA | 0.03783 nA | 0.004636 to 0.03783 | ff_hot temp=70 vdd=1.95 | extracted core | met (stretch) |
<!-- end of the generated results table -->

Power, energy and resolution of the core (extracted; the project's own
rows, same CI run; doc/datasheet.md, "Power, energy and resolution", sets
them beside published sensors). The controller's 4 MHz clock is not yet in
these energies (about 200 nJ a conversion at 27 C, design review U6; the
logic-power work gates it).

| Quantity | Value | Where |
|---|---|---|
| Core current | 0.367 uA typical; at most 0.950 uA, at ff_hot, 70 C, 1.95 V | tt, 27 C, 1.8 V (idd); every corner, 0 to 70 C, 1.5 to 1.95 V, with vddd at each corner's value (idd_all: 1.0 uA) |
| Standby (EN low) | 0.0046 to 0.038 nA; 0.038 nA at ff_hot, 70 C | 1.95 V, every corner, 0 to 70 C (standby: 5 nA; standby_stretch: 1 nA) |
| Energy per conversion | 24.1 / 3.80 / 0.48 nJ, of which 16.1 / 2.56 / 0.36 nJ before the count starts | tt, 1.8 V, 0 / 27 / 70 C (energy_core at 27 C) |
| Conversion time | 39.9 / 5.55 / 0.46 ms | tt, 1.8 V, 0 / 27 / 70 C |
| sigma_T, one conversion | 0.0056 / 0.0068 / 0.0092 K rms; 0.0113 K at ff_hot, 70 C, 1.95 V (make noise-ff, outside CI, on commit f164984) | tt, 1.8 V, 0 / 27 / 70 C (resolution) |
| FoM_core = E sigma_T^2 | 0.178 pJ K^2 | tt, 27 C (goal fom_core: 1 pJ K^2; the design review's 0.2 met) |

korro_core alone (`signoff run signoff/korro_core.toml`, same CI run): DRC
clean in KLayout's and Magic's decks, LVS match (152 devices, 6 ports),
29567 um2 (191 x 155 um: the row over three rows of six MIM units), 2441 fF
of wiring (the LEF's port stubs out to the block's edge); the LEF true of
the layout (lef, 3 of 3 items); ring f at tt 1067 Hz, ss_cold 25.5 Hz, ff_hot 68.1 kHz; the
planted layout fault (a leak node's via left out) caught by LVS.

![korro_core as drawn: one row, dummy, header, NAND and decoder, cells 5, 1, 4, 2, 3, squarer, dummy; the MIM bank below](doc/korro_core.png)

The schematic's figures before drawing (CI run of commit acf8696): f27_tt
1396 Hz, vsupply 2.7 to 7.1 %. At tt, 27 C and 1.8 V the whole circuit on
the schematic converted once to code 5731 against a reference count of
5730.9 (+0.08 LSB; the 27 C demo, now `make demo27`, on commit acf8696, 48
minutes on one core). On the extracted core at tt, 70 C and 1.8 V, `make
demo` converted to code 596 against a reference count of 595.68 (+0.32 LSB),
which the product code reads back as 69.97 C with the typical corner's trim
(`make demo` on commit e04361d, read back with the trim typed in at commit
36a1ca1, about 5 minutes beside other runs; the
design notes, "Demo").

The whole circuit converting once, with the core on transistors and the
controller in d_cosim:

    signoff sim signoff/korro.toml system --corner tt --at temp=27
    signoff sim signoff/korro.toml system --corner tt --at temp=70

## Benches

Plain ngspice decks (benches/) on korro_core with the set-up of the ring
bench unless said: the core at the corner's VDD; EN, NLEAK and PLEAK from the
logic supply vddd through 1 kohm with 1 ns edges; EN rises at 2 us; OUT loads
a sky130_fd_sc_hd__inv_1's two devices on vddd, as the controller's
synchroniser does. Every run is counted, not timed, by one ngspice control
script, benches/counted.ctl, that each of these decks (and the decks that
tempco.py and model.py write) includes in its .control section: it waits for VDDS within
10% of VDD, then counts whole OUT periods; its step bound is 1/1000 of a
period predicted from an ln F law (tempco: from the temperatures before), and
a second pass runs at 1/1000 of the measured period when the prediction was
more than 10% off. Each counted period must hold one OUT rise and one fall of
every leak node, and a ring that stops (no edge within 20 predicted periods;
100 where the prediction rests on the law alone: ring, and the first
temperature of tempco and model, so that a ring far slower than planned is
measured) ends the run with an error: never a number.

| Bench | What it does | Prints |
|---|---|---|
| ring | one counted steady period in N_leak | f_hz; hi_ns, lo_ns (OUT's high and low time, R3) |
| supply | one counted period at each of 1.5, 1.65, 1.8 and 1.95 V, each bound from the supply before | fchange_pct ((largest - smallest) / f at 1.8 V) |
| tempco (tempco.py) | 0 to 70 C in 10 C steps, one counted period each; trim at 20 and 60 C through the product code; at tt, nominal: 20 and 60 C again at half the step bound (S5); nominal, every corner: every temperature again at 1.5 and 1.95 V in the same process, read through the 1.8 V trim | error_c at each temperature; guard_20c_pct, guard_60c_pct (fails over 0.3%); error_supply_c at each temperature and supply (nominal), error_150_0c and so on |
| model (model.py) | in one ngspice process at the corner's own supply: 0, 5, 27, 35, 65 and 70 C, then 35 C at a second supply (0.15 V up, or down at 1.95 V), one counted period each; ln F = a_T/T + b_T + c_T/T^2 exactly through 5, 35 and 65 C (the Chebyshev nodes of 0 to 70 C), s_V from the two supplies; then the model (model/korro_osc.va, `make model`) with that fit at 0, 27 and 70 C, one counted period of its OUT each; the fit also in model_params.json | err_pct at 0, 27 and 70 C (model less core, % of core); a_t_k, b_t, c_t_k2, s_v_per_v; f_0c_core_hz, f_0c_model_hz and so on at each temperature |
| edges (no row) | one counted period at 1.5 and at 1.95 V, split: each leak edge (X_k through VDD/2 to X_(k+1) through 0.2 V), its creep (X_(k+1) from 0.2 V to VDD/2, the keeper's snap), the fast wave; Y at each edge's start and at the next stage's trip; VDDS over the period | leak1_us_150 ... leak5_us_195, creep*, ystart*, ytrip*, fast_us_*, vdds_mean_v_*, vdds_min_v_* |
| ripple | two counted periods without and with 50 mVpp, 10 MHz on VDD from the clean run's OUT fall | fshift_pct; out_edges (OUT rises a ring period); max_step_ns (largest step under ripple; fails over 10 ns, S6) |
| startup | OUT rises 1 to 5 from EN; rise 4 to 5 is the steady period | periods (EN to the first full-swing period within 10% of steady) |
| current | one whole steady period | idd_ua (mean VDD current) |
| standby | EN held low from power-up through the same 1 kohm (NLEAK, PLEAK and OUT's load as the current bench); a transient to 300 us, never .op; fails unless the transient reached 300 us with EN low, VDDS clamped and OUT low (design review U2) | standby_na (mean VDD current over 100 to 300 us); standby_drift_pct (the window's second half against its first) |
| energy (energy.py) | one conversion as korro_ctrl runs it, without d_cosim, at 0, 27 and 70 C in one process: EN up at 2 us (the reference edge entering POWER), NPOWER, NSKIP and NCOUNT read from rtl/korro_ctrl.sv's localparams; each OUT rise through VDD/2 taken through the controller's synchroniser on the 4 MHz edges (seen from SETTLE on, acted on at the third edge after it); EN stepped low at done; E_core = the integral of VDD x I(VDD) from 1 us before EN, C_VDDS discharged, to done (design review U4) | e_nj, t_conv_ms (EN to done), i_mean_ua at the run's temperature; e_0c_nj, e_27c_nj, e_70c_nj and the same for each; e_settle, e_count (before and after the count's start); count, per1_us, per2_us; cpu_s |
| system | the core with korro_digital (korro_ctrl and korro_conv) in d_cosim (Icarus): 4 MHz reference with 1 ns edges, host signals through 1 kohm, the typical trims written before start, en, nleak and pleak through dac_bridges on vddd, OUT through an adc_bridge with in_low = in_high (R7); stops when the converter's tdone rises | code_err_lsb (code less 2 x 4 MHz x the two counted periods, from OUT's analog edges); count; trim20, trim60, temp_q88, temp_c, terr (the chip's degrees, read against the product code's by `korro system`) |
| header | one steady period without ripple, then 50 mVpp at 10 MHz on VDD, projected on sine and cosine over 50 cycles after the filter's start | droop_mv (VDDS peak to peak a period), drop_mv (VDD less VDDS's mean), vdds_10m_db (R4), maxstep_ns |
| modes | P_leak, Standard and reserved settings | f_pleak, f_standard, f_reserved |
| logic (logic.py, logic.sp) | rtl/tb_smoke.sv in Icarus (the reset test with unknown inputs, trims, all four cfg codes, fin, time-out at 2^20 cycles, overflow, short count) and rtl/tb_conv.sv (korro_conv against tests/cases/conv_table.txt: every corner's trims, codes of 0 to 70 C and seeded random codes, both modes; unset, equal and swapped trims, smallest and largest codes, reset mid-conversion with unknown outputs counted), then korro_digital in d_cosim around the phase-domain model (OSDI) at 70, 65 and 60 C, the three side by side: the typical corner's N_leak parameters on en and nleak, a P_leak set on en and pleak; the 4 MHz reference as digital events (XSPICE d_source, 0.501 ns past each 250 ns), host signals through 1 kohm with 1 ns edges, en through dac_bridges to the models' EN, OUT through adc_bridges with in_low = in_high (R7); each code against 2 f_ref / F from OUT, cfg 00 and 11, cfg 01 changed to 10 while counting (R9), a stopped ring, reset mid-run, trims, c1 and T1 written, read back and reloaded; each conversion's degrees against the product code's from the same code and trim (two-point, and one-point after the reset) and against the model's own temperature; cfg 11 after a good conversion | checks, failures, unknown_outputs (one figure each for the whole bench); conv_err_c, conv_latency_cycles (tb_conv), degrees_err_c (d_cosim) |
| refpath | the system bench's reference path with an ideal 50 us ring in place of the core (R7) | ref_count (400 expected), ref_err |
| cell | one korro_cell in N_leak between a Standard-mode driver and its real next stage, and a static copy with Y held 0.25 V under VDDS; at 1.5 and 1.95 V | tleak_us, swing_v, ileak_pa, cy_ff, iload_na |
| leakage | one cell's leak node held 0.25 V under VDDS, settled for 1000 s; every current on Y from the devices' own probes, with copies of the drains at their whole drawn perimeter (the cell's pd leaves out the gate edges); 0, 20, 60 and 70 C (R6; `make leakage`) | stack, pullup, keeper, bypass, gate, jn, jp, jn_full, jp_full, ratio, ratio_all (pA) |
| noise (noise.py) | the resolution of one conversion (design review U3): a counted period without noise sets the hold time T_S = period / 1050; then one free-running run from power-up with a seeded source across each N-leak stack, i = n(t) sqrt(q abs(I) / T_S), n a unit Gaussian trrandom held for T_S, I the stack's top-device channel current from a table of the kit's device (a DC sweep at the run's corner and temperature over V(Y) and V(nm), ln I, XSPICE table2d), so that no displacement current enters it; step bound T_S; OUT's rises through VDD/2, interpolated, give 30 back-to-back two-period windows; count = 4 MHz x the window (2 f_ref / F); `--at nscale=N` sets N times the density (0: the sources at zero) | sigma_t_k (sigma of the count over its mean, through the corner's a_T/T^2), sigma_count, count_mean, windows, ts_ns, period_us, q_sigma_t_k (quantization, apart); sigma_ppm, max_step_ns, tab_charge_pct and tab_mid_pct (the table against its device), cpu_s |
| stack_noise (no row) | one N-leak stack of korro_cell's devices, drain at two thirds of the supply: .noise against 2qI, and the flicker density | i_stack_pa, v_nm_mv, th_ratio_10hz, tot_ratio_1khz, k_flicker_1hz, k_top_1hz, k_bot_1hz, ef |
| crossings/ | the shortest benches at the crossing corners (`make crossings`): vdds (VDDS settling and drop), squarer (trip levels, hysteresis, current), mim (C_VDDS at each capacitor corner) | see the design notes, "Crossings" |
| flow (flow/run.sh; command bench, no corners) | korro_digital (korro_ctrl and korro_conv) through the stock ORFS flow on sky130hd (Yosys's read_slang; CORNERS = slow fast: ss at -40 C, 1.6 V and ff at -40 C, 1.95 V, the logic supply's ends; flow/korro_digital.sdc: 250 ns clock, 5% derate, ring, start and rst_n asynchronous) to a routed layout in build/flow/results/sky130hd/korro_digital/base (6_final.odb, 6_final.gds); figures from the flow's final metrics (6_report.json), its router's count (5_2_route.json) and flow/timing.tcl on the routed layout; a missing or unread report fails (`make flow`) | setup_slack_ns, hold_slack_ns (worst of slow and fast), route_violations, derate_pct; area_um2 (standard cells), core_area_um2, die_area_um2, instances |

rtl/ holds the controller's and the converter's Icarus benches, tb_smoke.sv
and tb_conv.sv (self-checking; the logic bench runs them first; `make -C rtl
smoke`, `make -C rtl conv`), and benches/cosim_demo.sp, the controller alone in ngspice on an ideal 10 kHz
ring (`make -C rtl cosim`; count 800 expected, and trim20 = 800 after a
write).

## Set up, run, test

    make setup        # the Python package korro (product code) and pytest
    make demo         # the whole circuit converting once at tt, 70 C (about 3 minutes)
    make demo27       # the same at 27 C (about 4 ms of reference: the longer run)
    make test         # pytest on the product code and the controller's bench
    make flow         # korro_ctrl and korro_conv through the stock ORFS flow to a routed layout
    make linearity    # the model fitted at each corner, swept 0 to 70 C and trimmed: doc/linearity.md
    make lef          # korro_core's LEF for an SoC, from its GDS: build/lef/korro_core.lef
    make lef-route    # OpenROAD routes to that LEF's pins and round the block

`make check` (what .ci/run calls) runs the tests, `make lef-route`, and then
`signoff run` on every configuration in signoff/ (korro_core.toml beside the
others on 2 cores, its report printed after theirs). The project needs the machine's `signoff`
command, its sign-off tool: only a run whose last line is SIGNOFF PASS is
signed off. Until every row is met and every part built, its last line is
SIGNOFF OPEN, with the open items listed in signoff/pending. The
project also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, and the
SKY130 kit under PDK_ROOT, OpenVAF (the model), Magic, Netgen, KLayout's
Python module in $PYTHON_EXE, and for the controller's flow Yosys (with read_slang built in),
OpenROAD and OpenROAD-flow-scripts in $FLOW_HOME. The flow's `make lvs` fails
as installed, so LVS of the routed controller is not among its rows.

`make demo` (after `make rtl extract`) runs the system bench at tt, 70 C and
1.8 V: korro_core's extracted netlist on transistors, korro_digital
(korro_ctrl and korro_conv) in d_cosim with the typical corner's trims
written before start, converting once. It prints the code, the reference
count of the two counted periods (from OUT's analog edges), the chip's own
degrees (temp, Q8.8) and the product code's degrees from the same code and
trims (`korro system`), and fails with a message when the two differ by
more than the conversion budget, 0.02 C. The typical trims come from the
typical corner's law, a_T = -5984.34 K and b_T = 26.9455 (tempco bench, tt,
CI run of commit c85d7ae; typed in once, in korro/readout.py). In the CI run
of commit 9d95ce6 the system bench at tt, 70 C gave code 596 against a
reference count of 595.68 and 69.9844 C on chip against the product code's
69.9824 C. A missing tool, a failed simulation or a garbled code ends it
with a message and a non-zero exit.

## Layout of the project

| Folder | What |
|---|---|
| cells/ | hand-written SPICE, one block a file: korro_cell, korro_ring, korro_header, korro_squarer, korro_core; korro_core.v, the core's black-box Verilog stub |
| layout/ | korro_core.py (draws the core with klayout.db: `make layout`), fingers.py (Magic's extraction with parallel fingers merged: `make extract`), picture.py (doc/korro_core.png: `make picture`), lef.py (the LEF from the GDS: `make lef`), lef_route.tcl (OpenROAD on that LEF: `make lef-route`) |
| rtl/ | korro_ctrl.sv (controller), korro_conv.sv (converter), korro_digital.sv (the two as one block), korro_digital_cosim.sv and korro_ctrl_cosim.sv (d_cosim wrappers), tb_smoke.sv and tb_conv.sv (self-checking benches), Makefile |
| flow/ | the logic's flow: config.mk (stock ORFS, sky130hd, slow and fast corners), korro_digital.sdc, run.sh (runs it into build/flow and prints the figures), figures.py (reads the flow's reports), timing.tcl (each corner's slacks and the derate as timed on the routed layout) |
| benches/ | plain ngspice decks: cell, ring, supply, ripple, startup, current, standby, edges, system, modes, refpath, logic, stack_noise; counted.ctl (the counted period's control lines, included by the ring decks); tempco.py, model.py, energy.py, noise.py and logic.py (command benches); linearity.py (`make linearity`) |
| model/ | korro_osc.va, the phase-domain model (OpenVAF: `make model`) |
| korro/ | product code: waveform frequency (korro.waveform), ln-law fit and conversion (korro.fit), the system bench's code read back (korro.readout), `korro` command |
| tests/ | pytest; tests/cases/ holds inputs written by tests/cases/make_cases.py and the converter's case table written by tests/cases/make_conv_table.py; tests/faults/ holds planted faults (patches that signoff applies to a copy) |
| signoff/ | korro.toml (configuration), korro.limits.toml (locked copy), korro_core.toml (the drawn core alone: DRC, LVS, extraction, LEF), pending (open items) |
| doc/ | design_review.rst (findings and their runs), notes.md (design failures, causes, fixes), linearity.md (generated by `make linearity`) |

## Product code

    korro freq WAVEFORM --lo 0.6 --hi 1.2      # ring frequency from an ngspice wrdata file
    korro degrees --trim CODE20 CODE60 CODE     # degrees C from a code, after two-point trim
    korro system build/demo_70                  # code, reference count and degrees from a system bench run

A missing, garbled or truncated waveform or log, a stopped ring, or a code
flagged by the controller's err, is an error with a message, never a number.

## Reference

The technique follows "A Temperature Monitor Circuit with Small Voltage
Sensitivity using a Topology Reconfigurable Ring Oscillator" (Kishimoto,
Ishihara and Onodera, Kyoto University), sections II to IV.
