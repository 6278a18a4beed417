# Korro: leakage-timed die-temperature sensor, SKY130 (sky130A, 1.8 V devices)

Engineering note and datasheet. Every figure names the run that made it;
the results table below is generated from one `signoff run
signoff/korro.toml` by doc/plots.py, which also draws the curves. A figure
given with its row alone, (row idd) say, is that row's in the results
table, from the clean-clone CI run of commit 6e0cdc4.

## What Korro is

Korro is a die-temperature sensor macro for a wearable SoC. A ring of five
stacked delay cells oscillates at a frequency F set by the subthreshold
leakage of stacks of cut-off NMOS whose gates are tied to VSS, so that

    ln F = a_T / T + b_T        (T in kelvin; a_T near -5900 K)

A controller counts a 4 MHz reference over two ring periods (code = 2 f_ref
/ F); the host trims the law at 20 and 60 C and converts each later code to
degrees. The sensor core (korro_core: power-gating header with a 32.7 pF MIM
low-pass, the ring, a starved Schmitt squarer) draws about 0.37 uA while it
runs at 27 C (row idd) and is switched off between conversions. The controller (korro_ctrl,
SystemVerilog) runs on the logic supply vddd, and with it the converter
(korro_conv), which turns each count into degrees on chip: signed Q8.8,
through the two-point trim or through a one-point trim at one known
temperature with the law's intercept b_T held at the design's value.

| | |
|---|---|
| Technology | SKY130 (sky130A), 1.8 V devices; MIM capacitor (cap_mim_m3_1) |
| Core area | 191 x 155 um (29567 um2): one row over three rows of MIM, drawn by layout/korro_core.py |
| Logic (korro_digital: korro_ctrl and korro_conv) | 48178 um2 of standard cells, 6203 instances, in a 103792 um2 core; setup slack 9.27 ns and hold 0.095 ns at the slow and fast corners with a 5% derate, no routing violation (flow bench, CI run of commit 9d95ce6) |
| Range | 0 to 70 C, VDD 1.5 to 1.95 V; over that supply the frequency moves at most 5.8 % at 0, 27 and 70 C and the error after the 1.8 V trim stays within ±0.76 C (rows vsupply, vsupply_temp, terr_supply; clean-clone CI run of commit 6e0cdc4) |
| Accuracy | within ±2.0 C after a two-point trim at 20 and 60 C (specification); within ±2.0 C after a one-point trim at 40 C (the project's row onepoint; -1.05 to +0.96 C at the five corners, clean-clone CI run of commit 6e0cdc4) |
| Degrees on chip | Q8.8 (LSB 1/256 C), within 0.02 C of the product code's double-precision conversion (rows conv_err, degrees_err), 77 reference cycles (19.25 us) after done |
| Conversion | 128 reference cycles of power-up, four ring rises to settle, two ring periods counted: about six ring periods, 5.55 ms at 27 C, typical (Power, energy and resolution, below) |

## Pins

korro_core (cells/korro_core.spice; the drawn block):

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.5 to 1.95 V | sensor supply; the header switches it to the core's internal VDDS |
| VSS | supply | 0 V | ground |
| EN | input | vddd | 1: header on, ring runs; 0: VDDS clamped to VSS, OUT held low |
| NLEAK | input | vddd | mode select (table below) |
| PLEAK | input | vddd | mode select (table below) |
| OUT | output | VDD | the ring's square wave (not TAP, the third cell's stage-1 output), low while EN is low |

korro_ctrl (rtl/korro_ctrl.sv), all on clk's domain:

| Pin | Direction | Function |
|---|---|---|
| clk | input | 4 MHz reference |
| rst_n | input | asynchronous reset, active low; released through two flops |
| start | input | a rising edge in IDLE or DONE starts a conversion (two synchroniser flops) |
| cfg[1:0] | input | 01 N_leak, 10 P_leak, 00 and 11 refused (err); latched at start |
| ring | input | OUT of korro_core, asynchronous (two synchroniser flops) |
| trim_we, trim_sel, trim_d[19:0] | input | one clk cycle of trim_we writes trim_d into trim20 (trim_sel 0) or trim60 (1) |
| en, nleak, pleak | output | to korro_core's EN, NLEAK, PLEAK |
| busy, done, err | output | run in progress; count valid (done and not err); run failed (cleared by the next start) |
| fin | output | one clk cycle at the end of every run, a start refused for its cfg included (done may already be high) |
| count[19:0] | output | reference cycles over two ring periods |
| trim20[19:0], trim60[19:0] | output | the trim counts held for the host |

korro_digital (rtl/korro_digital.sv): korro_ctrl's pins above (fin stays
inside), and the converter's, on the same clk:

| Pin | Direction | Function |
|---|---|---|
| mode | input | 0 two-point (trim20, trim60), 1 one-point (c1 at t1); taken when a conversion starts |
| c1_we, t1_we | input | one clk cycle: c1 <= trim_d, or t1 <= trim_d[15:0] (Q8.8 C) |
| tbusy, tdone, terr | output | conversion in progress; temp valid (tdone and not terr); conversion failed. Cleared when the next run starts |
| temp[15:0] | output | degrees C, two's complement Q8.8: LSB 1/256 C, -128 to +127.996 C; 0 with terr |
| c1[19:0], t1[15:0] | output | the one-point trim held for the host: c1 0 after reset (unset), t1 40.0 C (2800h) after reset |

## Modes

| cfg | NLEAK PLEAK | Mode | Use |
|---|---|---|---|
| 01 | 1 0 | N_leak: each cell's output falls through the N-leak stack | the sensor's mode; every figure below is in N_leak |
| 10 | 0 1 | P_leak: each output rises through the P-leak stack | converted by the controller; not characterised here |
| 00 | 0 0 | Standard: an ordinary buffer ring, MHz | refused by the controller (err at once, en stays 0) |
| 11 | 1 1 | reserved: both edges leak | refused by the controller (err at once, en stays 0) |

The controller also sets err when the ring gives no edge for 2^20 reference
cycles (a stopped ring), when the count saturates at 2^20 - 1, and when the
count is below 32 (a ring too fast to count).

## Integration

- **Views.** korro_core is a hard analog macro: its GDS (layout/korro_core.py,
  `make layout`), its LEF (`make lef`: layout/lef.py writes
  build/lef/korro_core.lef from the drawn GDS with klayout.db; generated,
  never committed) and a black-box Verilog view, cells/korro_core.v (the
  schematic's port order; VDD and VSS inout). korro_ctrl and korro_conv stay
  soft: rtl/korro_digital.sv goes through the SoC's own flow (flow/ shows it
  through the stock ORFS flow on sky130hd). signoff's lef check judges the
  LEF against the layout (`signoff run signoff/korro_core.toml`), and `make
  lef-route` places the macro in OpenROAD from the LEF alone and routes its
  pins and one net across it.
- **Abstract.** MACRO korro_core, CLASS BLOCK, 191 x 154.8 um, ORIGIN 4.5
  107.9 (the GDS's origin lies 4.5 um right of the block's left edge and
  107.9 um above its bottom edge), SYMMETRY X Y. Each pin is a 0.32 um wide
  stub from the block's edge in to its label: VDD (INOUT, POWER), EN, PLEAK
  and NLEAK (INPUT) on met2 at the left edge, centred 151.5, 150.5, 149.5
  and 148.5 um above the bottom edge; VSS (INOUT, GROUND) on met1 at the
  left edge, 104.9 um up; OUT (OUTPUT) on met2 at the right edge, 120.5 um
  up. Reach each pin on its own layer across the block's edge.
- **Keep-out.** The whole block is obstructed on li1 and met1 to met5 except
  the six pin shapes. No SoC wire, strap or fill may cross it on any layer:
  the leak nodes Y1 to Y5 run on met2 with nothing above them, and a wire
  along a track (tenths of a fF) steps Y by 10 to 20 mV (45 mV a fF), 1.5
  to 3 % of the swing. The supplies are on met1 and met2 only: feed VDD and
  VSS by wires from the edge, not by straps over the block.
- **Levels.** EN, NLEAK and PLEAK are driven from the logic supply vddd (1.6
  to 1.95 V, the korro_digital outputs en, nleak, pleak); OUT swings to VDD
  (1.5 to 1.95 V) and feeds a standard-cell input on vddd (the benches load
  it with sky130_fd_sc_hd__inv_1). The benches run VDD from 1.5 to 1.95 V
  with vddd at each corner's value (1.6, 1.8 or 1.95 V). With vddd below
  VDD, EN and NLEAK hold PMOS gates on VDD and VDDS partly on, so the core
  draws more: at ff, 70 C with VDD 1.95 V and vddd 1.6 V it exceeds the 1.0
  uA of row idd_all (1.22 uA: the current bench at ff_hot with vddd 1.6 V,
  signoff sim on commit 15cbd21).
- **OUT's synchroniser.** OUT is asynchronous to the reference: korro_ctrl
  takes it through two flops (ring input). Its high and low times are at
  least 5.0 and 9.4 us at every corner (rows out_high, out_low, 70 C, 1.5
  V), against 250 ns a reference cycle.
- **Supply.** VDD is the sensor's own supply (quiet analog domain
  preferred): the header and C_VDDS inside filter it (-22.9 dB at 10 MHz at
  worst, row vdds_filter) and a 50 mVpp 10 MHz ripple moves F well within
  the 1 % of row ripple. With EN low the header is off; see the standby row
  below for what VDD still draws.

## Operating conditions

| Quantity | Min | Typical | Max |
|---|---|---|---|
| VDD (sensor) | 1.5 V | 1.8 V | 1.95 V |
| vddd (controller, logic levels of EN, NLEAK, PLEAK) | 1.6 V | 1.8 V | 1.95 V |
| Die temperature | 0 C | 27 C | 70 C |
| Reference clock | | 4 MHz | |
| Process corners held | tt, ss (0 C, 1.5 V, res and cap high), ff (70 C, 1.95 V, res and cap low), sf, fs | | |

## Electrical characteristics

Each row is one of the specification's (locked) or the project's own rows,
held at every corner that it names; "Source" says whether the figure comes
from the extracted core (transistors with Magic's capacitance), the model,
or the controller's benches and flow. Limits are the specification's;
stretch rows gate nothing. The table comes from `signoff run
signoff/korro.toml` in .ci/run on a clean clone of commit 6e0cdc4
(2026-12-26, 42.1 minutes on 8 cores; SIGNOFF PASS on korro.toml and on
korro_core.toml).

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

Rows in brief: f27_tt, f0_range (ring frequency at 27 C typical and at 0 C
every corner); vsupply (frequency change from 1.5 to 1.95 V at 27 C); terr,
terr_mismatch (error after trim, 0 to 70 C, every corner, and 30 mismatch
samples at tt each trimmed at its own points); ripple (frequency shift
under 50 mVpp at 10 MHz on VDD); startup (periods from EN to full-swing
oscillation); code_70c (the whole circuit, controller in d_cosim: code
against the reference count of the two periods); idd (sensor current);
model_fit (model against the core at 0, 27 and 70 C); logic_*, flow_* (the
controller's benches and routed flow); out_high, out_low, vdds_* (the
project's own: OUT's high and low time against the synchroniser, the
header's filter, DC drop and droop).

Every gating row of that run is met, the project's own rows over supply
and temperature too: vsupply_temp (at most 8 % from 1.5 to 1.95 V at 0 and
70 C, every corner) 1.45 to 5.80 %, worst at sf, 70 C; terr_supply (error
from 0 to 70 C at 1.5, 1.8 and 1.95 V through the 1.8 V trim, within ±2.0
C) -0.76 to +0.69 C, which meets its ±1.0 C stretch row as well. The 3 %
stretch row over 0, 27 and 70 C is missed (it gates nothing). The balance
over temperature took a first stage whose lvt pair runs in strong
inversion at its trip (then a thin footer of L 6, head L 1, input NMOS L
0.5): about twice the crowbar current of the stage it
replaced, so the header's switch and C_VDDS are 1.5 times what they were,
keeping VDDS's droop within the project's 50 mV (Korro design notes, "The
ring's supply balance over temperature"). The first stage now holds that
balance at about half that crowbar: a thick-oxide footer (L 3) over a thin
one (L 3.5), an lvt head (L 1.75), the lvt pair at L 0.45 and the input
NMOS at L 0.4 (Korro design notes, "The core's current: stage 1 with a
thick-oxide footer").

## Trim and conversion

1. Factory, at 20 C and again at 60 C (die temperature known): start a
   conversion with cfg = 01, wait for done, check err = 0, read count:
   code20 and code60. Store both in the host's non-volatile memory.
2. After every power-up or reset (reset clears trim20 and trim60): write
   code20 with trim_sel = 0 and code60 with trim_sel = 1, each by one clk
   cycle of trim_we with the code on trim_d; read trim20 and trim60 back.
3. Conversion: start with cfg = 01, wait for done, check err = 0, read
   count. The product code (korro/) gives the temperature:

       F = 2 f_ref / count
       a_T = ln(F60 / F20) / (1/T60 - 1/T20),  b_T = ln F20 - a_T / T20
       T = a_T / (ln F - b_T)

   `korro degrees --trim CODE20 CODE60 CODE` does the same from the
   command line.

### On-chip conversion (korro_conv)

korro_digital converts every count: korro_ctrl's fin starts korro_conv, and
tdone rises 77 reference cycles (19.25 us) after done with temp, or with
terr. Format: two's complement Q8.8 degrees C, LSB 1/256 C (0.0039 C),
-128 to +127.996 C.

- Two-point (mode 0): the law above through trim20 and trim60, T =
  D K / ((y - y20) + D G) in y = log2(count), D = y20 - y60, K = T20 T60 /
  (T60 - T20), G = T60 / (T60 - T20).
- One-point (mode 1): with b_T held at B = 26.945493 (the typical corner's,
  tempco bench, tt, 1.8 V, CI run of commit c85d7ae), T = T1 (L* - y1) /
  (L* - y), y1 = log2(c1), L* = log2(2 f_ref) - B / ln 2 = -15.94256.
  Factory: one conversion at a known temperature T1 (40 C by default) gives
  c1. After every power-up or reset the host writes c1 (c1_we) and, unless
  it trimmed at 40.0 C, T1 in Q8.8 (t1_we), with the value on trim_d.
- terr: a count that korro_ctrl flagged (err), count 0, trims unset, equal
  or swapped (trim20 must exceed trim60), c1 unset, a result outside Q8.8.
- Error against the product code's double-precision conversion of the same
  count and trims: at most 0.00258 C over 1155 cases (every corner's trims,
  every whole degree from 0 to 70 C, seeded random counts, both modes;
  `make -C rtl conv`, commit 60ec1dc), and 0.00239 C for the conversions
  of the logic bench in d_cosim (row degrees_err, CI run of commit 9d95ce6). At tt, 70 C on the
  extracted core (system bench, `make demo`): code 596, 69.9844 C on chip against the product code's 69.9824 C (+0.0020 C, CI run of commit 9d95ce6).

A one-point trim reads within -1.05 to +0.96 C from 0 to 70 C at 1.8 V at the five
corners, and within -0.18 to +0.10 C for the 30 mismatch samples at tt, each
trimmed at its own 40 C point (rows onepoint and onepoint_mismatch,
clean-clone CI run of commit 6e0cdc4); the ±1.0 C stretch row is missed at sf. 40 C gave the
smallest worst error over the corners of the trim temperatures the tempco
bench tried, with the former stage 1 (1.22 C at 30 C, 1.35 C at 50 C; tempco
bench on commit 05e9ab6; Korro design notes, "Choice of T1").

The law's curvature left after this two-point trim is the error of the
terr rows, shown against temperature below; the model gives it in 1 C
steps at every corner (doc/linearity.md, `make linearity`).

A count's resolution is one reference cycle: 1/count of F. At 27 C
(typical, count about 7500) that is 0.013% of F, 0.002 C; at 70 C (count
about 618) 0.16% of F, 0.03 C (counts: noise bench, tt, 1.8 V, clean-clone
CI run of commit 6e0cdc4).

## Power, energy and resolution

The columns of the smart temperature sensor survey, for the core alone
(korro_core, extracted): its supply current over the whole range, its
standby current, the energy of one conversion as korro_ctrl runs it, the
resolution of one conversion from the ring's noise, and the figure of merit
FoM = E sigma_T^2. **The controller's clock is not yet in Korro's energy**:
korro_ctrl and korro_conv clock their registers at 4 MHz whether counting or
idle, about 200 nJ a conversion at 27 C by the flow's own power report
(design review U6), some fifty times the core's 3.80 nJ; the logic-power work that
follows gates that clock. Figures from the clean-clone CI run of commit 6e0cdc4 unless said
(stage 1 with the thick-oxide footer, the squarer's hvt NOR).

| Quantity | Value | Where |
|---|---|---|
| Core current, typical | 0.367 uA | tt, 27 C, 1.8 V (row idd) |
| Core current, maximum | 0.950 uA at ff_hot, 70 C, 1.95 V; 0.057 uA least (ss_cold, 0 C, 1.5 V) | every corner, 0, 27 and 70 C, 1.5 to 1.95 V, with vddd at each corner's value (row idd_all: 1.0 uA) |
| Standby (EN low), 1.95 V | 0.0046 to 0.038 nA; 0.038 nA at ff_hot, 70 C | every corner, 0, 27 and 70 C (rows standby: 5 nA, standby_stretch: 1 nA) |
| Energy per conversion E_core | 24.1 / 3.80 / 0.48 nJ, of which 16.1 / 2.56 / 0.36 nJ before the count starts | tt, 1.8 V, 0 / 27 / 70 C (row energy_core at 27 C: 8 nJ) |
| Conversion time | 39.9 / 5.55 / 0.46 ms | tt, 1.8 V, 0 / 27 / 70 C: 128 reference cycles of power-up, four ring rises to settle, two ring periods counted |
| Resolution sigma_T, one conversion | 0.0056 / 0.0068 / 0.0092 K rms | tt, 1.8 V, 0 / 27 / 70 C (rows resolution: 0.02 K; resolution_stretch: 0.005 K) |
| Resolution at the fast corner | 0.0113 K rms of noise, 0.073 K of quantization (117.5 counts) | ff_hot, 70 C, 1.95 V: make noise-ff, outside CI (on commit f164984; signoff/pending, resolution_ff_hot) |
| Quantization, apart | 0.0001 / 0.0008 / 0.0130 K at 0 / 27 / 70 C | one count's 1/6 count^2 where the start phase is random; at ff, 70 C it is not (design review U7): a deterministic +-1 count, 0.18 K (117.5 counts) |
| FoM_core = E_core sigma_T^2 | 0.178 pJ K^2 | tt, 27 C (goal fom_core_pj_k2: at most 1 pJ K^2; the design review's 0.2 met) |

Beside published leakage and ring-oscillator temperature sensors (their own
abstracts; FoM computed here from their E and resolution where they give
none):

| Sensor (title) | Principle | E per conversion | Resolution | FoM | Inaccuracy |
|---|---|---|---|---|---|
| Korro core (this datasheet) | gate-at-rail leakage stacks timing a ring, SKY130 | 3.80 nJ at 27 C | 0.0068 K rms at 27 C | 0.178 pJ K^2 | ±2.0 C two-point (row terr) |
| "A 640 pW 22 pJ/sample Gate Leakage-Based Digital CMOS Temperature Sensor with 0.25°C Resolution" | gate leakage | 22 pJ | 0.25 C | 1.4 pJ K^2 (computed) | -2.7 / +1.8 C, -20 to 100 C |
| "An Ultra-Low-Power 0.8 V, 60 nW Temperature Sensor for Battery-Less Wireless Sensor Networks" | ring oscillators, 65 nm | 0.55 nJ (9.2 ms) | 0.2 C rms | 22 pJ K^2 | +1.5 / -1.6 C two-point, -20 to 120 C |
| "A 0.0016 mm2 0.64 nJ Leakage-Based CMOS Temperature Sensor" | subthreshold leakage discharging a capacitor, 65 nm | 47.7 to 633 pJ | 0.28 C | 3.7 to 50 pJ K^2 (computed) | 1.17 C (3 sigma), 40 to 110 C |
| "Near-Zero-Power Temperature Sensing via Tunneling Currents Through Complementary Metal-Oxide-Semiconductor Transistors" | gate tunnelling currents charging MIM banks | not stated | 0.21 C | not stated | ±1.65 C |

Korro's core resolves finer than these (0.0068 K rms at 27 C against 0.2 to
0.28 C): each conversion times ten leak edges, each the discharge of some
70 fF through 0.75 V, about 330,000 electrons, so the stacks' shot noise
is some 450 to 470 ppm of the count (design review U3). Its energy is
larger than theirs: its supply is 1.8 V, and its stage-1 crowbar (design
review U1), halved by the thick-oxide footer, still draws nearly all of its
current. With the logic's clock counted, today's E
is some 200 nJ; the logic-power work's rows will state it.

## Curves

N_leak frequency against 1/T at every corner, extracted, 1.8 V (tempco
bench):

![ln F against 1000/T at every corner](ln_f.png)

Error after the two-point trim against temperature, at every corner and for
the 30 mismatch samples at tt (tempco bench):

![error after trim against T](error_after_trim.png)

Error after the one-point trim at 40 C (b_T held at the typical corner's
value) against temperature, at every corner and for the 30 mismatch samples
at tt (tempco bench):

![error after the one-point trim against T](error_one_point.png)

Frequency against supply at 0, 27 and 70 C, every corner (supply bench):

![frequency change against VDD at 0, 27 and 70 C](f_supply.png)

Error over supply and temperature: every corner's tempco run at 1.5, 1.8
and 1.95 V, each read through that corner's own 1.8 V trim at 20 and 60 C
(tempco bench):

![error against T at 1.5, 1.8 and 1.95 V](error_supply.png)

The drawn core: dummy, header, NAND and decoder, cells 5, 1, 4, 2, 3,
squarer, dummy; the MIM bank below (layout/picture.py):

![korro_core as drawn](korro_core.png)

## Model

model/korro_osc.va (OpenVAF, `make model`) is the core's phase-domain
model: a phase node integrates F = exp(a_T/T + b_T + c_T/T^2) x (1 + s_V
(V(VDD) - v_nom)) while EN is high, and OUT is a steep tanh of the phase's
sine. Its parameters come from the extracted core at the same corner (the
model bench, benches/model.py: ring runs at 5, 35 and 65 C and a second
supply); the model_fit row holds it against the core at 0, 27 and 70 C.
The controller's self-checking bench runs around it, and make linearity
uses it for records too long for transistors.
