Korro design review: findings and the runs that cover them
============================================================

One round of review of the plan, before design work, found R1 to R10; a
second reading of the plan found cases 1 and 2; a review of the first cut as
built found S1 to S6; a third round, on the extracted core beyond the
specification's points, found T1 to T3; a fourth, on what a temperature
sensor's datasheet states beside accuracy, found U1 to U8, and a later
reading of the datasheet U9. The plan was fixed accordingly. This table
keeps each finding, its failing case, the fix and the test or run of this
project that covers it. A finding whose run does not exist yet says so, and
its part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 30 33

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - f27_tt at tt, 27 C: the leak stack's own drain capacitance caps f
       at 0.15 to 0.6 kHz for a symmetric stack; f0_range at fs follows.
     - high
     - Plan f = I'/(5 c' S) per um of top width: bottom device six times
       wider than the top, 7 um top fingers sharing drains, minimum gates
       on Y, lvt stage-1 PMOS for a small swing. Attempts are in
       the design notes, "f27_tt: frequency ceiling of the leak node".
     - benches/cell.sp (I, C_Y, S of one edge); benches/ring.sp (ring.f_hz:
       rows f27_tt and f0_range).
   * - R2
     - vsupply at 27 C: the stack's DIBL passes to f when the swing does not
       follow VDDS.
     - high
     - The stack's current is nearly linear in its drain voltage at every
       corner (I ~ Y^0.9), so the swing must grow nearly in proportion to
       VDDS: the stage-1 trip is a degenerated lvt PMOS pair against a
       footer, with a long head (L = 8) whose drop grows with VDDS; an
       lvt keeper snaps each edge crisply; a foot tie keeps the stack's
       middle node from remembering each cell's wait. Runs in the design
       notes, "vsupply: the trip's slope against the stack's shape".
     - benches/cell.sp at 1.5 and 1.95 V; benches/supply.sp (row vsupply)
       at every corner.
   * - R3
     - code_70c: the NAND output as tap is high for only 10 to 170 ns; the
       synchroniser misses pulses.
     - high
     - TAP is X3, the stage-1 output of cell 3.
     - benches/ring.sp prints OUT's high and low time (hi_ns, lo_ns),
       held to 500 ns by the project's rows out_high and out_low at 70 C,
       1.5 V, every corner (the crossings' least: 4.52 us high at ff, 70 C,
       1.5 V); benches/system.sp (row code_70c).
   * - R4
     - ripple at 70 C: 10 MHz ripple moves the stage-1 trip and makes
       stages chatter.
     - high
     - korro_header is a low-pass filter: PMOS switch W 0.84 / L 0.6
       (about 10 kohm at ff, 70 C) and 21.8 pF of MIM capacitance (first
       cut: W 0.42 and 10.8 pF, the same R_on C; the switch and the MIM
       were doubled for the droop: design notes, "Droop: the crowbar's sag
       and the fast wave").
     - benches/ripple.sp (row ripple) also prints out_edges, OUT rising
       edges per ring period; benches/header.sp prints VDDS/VDD at 10 MHz,
       held to -20 dB by the project's row vdds_filter at 0 and 70 C,
       1.95 V (crossings: -21.6 dB at worst, ff, 0 C, 1.95 V, capacitors
       low), and the VDDS droop (row vdds_droop, plan's 50 mV).
   * - R5
     - terr at 0 C: gmin = 1e-12 S swamps the picoampere timing current.
     - high
     - gmin = 1e-18 in signoff/korro.toml [spice] options, with abstol,
       chgtol and reltol sized for pA edges (design notes, "Simulator:
       time step and tolerances for picoampere edges").
     - `make gmin-guard`: ring at fs, 0 C, gmin 1e-18 against 1e-17:
       59.1539 against 59.1537 Hz, -0.0003% (fails at 0.2%; design
       notes, "gmin guard").
   * - R6
     - terr at 70 C: n+ junctions on Y add a steeper Arrhenius term; fs is
       the worst N-to-P leak ratio.
     - medium
     - Every device carries ad, as, pd and ps; the top drains share strips.
     - benches/tempco.py (row terr) at every corner; `make leakage`
       (benches/leakage.sp): the one-cell breakdown on Y at 0, 20, 60 and
       70 C at tt and fs; the least ratio of the stack to all other
       currents on Y is 41 (fs, 70 C; fails under 20; design notes,
       "Leakage breakdown on Y").
   * - R7
     - code_70c: an adc_bridge with in_low < in_high passes an unknown
       state and each reference edge clocks twice.
     - high
     - Every adc_bridge has in_low = in_high, half its supply.
     - benches/refpath.sp: the controller counts an ideal 50 us ring,
       400 expected (400 at tt).
   * - R8
     - idd at tt: the stage-1 crowbar through slow leak edges.
     - medium
     - A keeper in each cell ends the edge once the next stage trips (the
       cell gained ports X and K); head and footer starve stage 1.
     - benches/current.sp (row idd); benches/cell.sp prints the load's
       supply current during one edge.
   * - R9
     - Standard and reserved settings return plausible codes with err low.
     - medium
     - korro_ctrl latches cfg at start; 00 and 11 set err at once, en stays
       low; counts below 32 set err.
     - rtl/tb_smoke.sv (all four cfg codes); benches/logic.sp around the
       model (cfg 00 and 11: err at once, en never high; cfg 01 to 10 in
       the middle of a count: nleak stays 1, the code is the N_leak one,
       604; row logic_failures); the planted fault live_cfg (nleak and
       pleak decoded from the cfg pins) is caught by logic_failures;
       benches/modes.sp (P_leak, Standard and reserved oscillate).
   * - R10
     - The ripple run costs far more than the CPU budget.
     - medium
     - The ripple starts at the clean run's OUT fall before the two timed
       periods; only OUT, VDD, VDDS and the leak nodes are saved.
     - benches/ripple.sp; its time at every corner, extracted, is in the
       design notes, "Bench CPU time" (CI run table).
   * - 1
     - Trim counts are lost at every reset and cannot be loaded back: the
       plan's trim ports have no data input.
     - medium
     - korro_ctrl has trim_d[19:0]: trim_we writes it into the register
       chosen by trim_sel; reset clears both.
     - rtl/tb_smoke.sv: write, read back, reset, reload; benches/logic.sp
       around the model: both trims written and read back, held while
       trim_d moves, cleared by a reset in the middle of a run and
       reloaded (row logic_failures).
   * - 2
     - model_fit: a two-parameter model fitted at the trim points cannot
       meet 3% if the sensor uses its error budget.
     - medium
     - model/korro_osc.va takes a curvature term in 1/T, ln F = a_T/T +
       b_T + c_T/T^2, fitted exactly through three runs of the core at
       the same corner at 5, 35 and 65 C (not 0, 27 or 70 C).
     - benches/model.py (model.err_pct, row model_fit): -0.19 to +0.20 %
       at the five corners, extracted; runs in the design notes,
       "Phase-domain model".
   * - S1
     - Ring return wires in an unfolded row cross four cells; the keeper
       gate's load set fs's supply slope, so vsupply at fs was not
       predicted by the schematic's estimated loads.
     - high
     - korro_core drawn in the folded order dummy | header | NAND | c5 |
       c1 | c4 | c2 | c3 | squarer | dummy (layout/korro_core.py): every
       link spans at most two cell pitches, TAP beside the squarer; the
       estimated wire loads left the schematic. The drawn leak nodes
       carry 13 to 19 fF of wiring each, which took f27_tt to 878.5 Hz;
       the N-leak section went 1.6 times wider and the keeper 1.3 um
       (design notes, "Layout of korro_core", attempts 1 to 7).
     - signoff/korro_core.toml (DRC, LVS, extraction, ring row); every
       locked row on the extracted netlist in signoff run
       signoff/korro.toml; supply bench extracted at commit 5c0f506: tt
       2.49%, sf 3.45%, fs 6.95%.
   * - S2
     - Coupling into the leak nodes: each fF from a switching net steps
       Y by about 45 mV and moves vsupply by about 1.5 points.
     - high
     - Each Y runs on its own metal-2 track between VSS tracks, 1 um from
       them, over a slot in the metal-1 VSS sheet; risers come down
       between li VSS shields. Extracted: no coupling from a Y to another
       Y or to OUT; 44 to 45 aF to the next cell's X and 52 aF from y5 to
       the NAND output.
     - Extracted supply bench at every corner (row vsupply); the planted
       layout fault tests/faults/korro_core_y_via.patch (a Y strap's via
       left out) is caught by LVS.
   * - S3
     - The NAND's Y5 branch head is L = 2, the cell's L = 8, against its
       comment.
     - medium
     - First kept at L = 2 (the ring's supply balance at 27 C was set with
       it; at L = 8 vsupply at fs went from 7.1 to 8.6%). With stage 1
       redesigned for the supply over temperature (T1) the branch is an
       exact copy of the cell's stage 1, drawn by the cell's stage-1 code.
     - Supply bench at tt, sf and fs with each head (design notes, "The
       NAND's head"); LVS of korro_core (the branch and the cell's stage
       1 from one drawing function); supply bench at every corner (T1).
   * - S4
     - CI time: tempco took 250 of 339 CPU-min (a coarse pass and six
       periods at each of eight temperatures); extraction about doubles it.
     - high
     - No coarse pass: each bench predicts its period (tempco: ln F
       extrapolated on 1/T from the last two temperatures; the others: one
       ln F law at the run's temperature) and counts one steady period
       (ripple two) after start-up.
     - Design notes, "Bench CPU time" (before and after at tt, and every
       bench at every corner in the clean-clone CI run, extracted); and
       "Extraction for simulation: fingers merged" (Magic's fingers merged
       into multi-finger devices: 376 to 134 devices, 2.2 times less CPU;
       the same ring figure at tt; 2.6% apart at ss_cold until the leak
       devices were written as one finger with m, since the kit's corner
       shift reads the instance's whole w: "Merged fingers and the kit's
       corner shift"). The whole CI with the model bench, the logic bench
       around the model, the flow and four planted faults: 22.2 minutes,
       134 run-minutes (clean-clone CI run of d49edc3, design notes,
       "Korro complete"); with the doubled header, 25.9 minutes (CI run of
       54928dd, the crossings running beside it); with the rows over
       supply and temperature and the new stage 1, 38.0 minutes and 246.8
       run-minutes (CI run of c85d7ae: over the 30-minute aim; design
       notes, "The kept design in CI").
   * - S5
     - Figures depend on the solver settings with no guard.
     - medium
     - tempco at tt, nominal, repeats 20 and 60 C at half the step bound
       and fails over 0.3%; every counted period is checked for one OUT
       rise and one fall of each leak node.
     - benches/tempco.py (guard_20c_pct, guard_60c_pct); the edge check in
       every ring-type bench.
   * - S6
     - The ripple pass's step bound is larger than the ripple period.
     - low
     - The ripple bench prints its largest step while the ripple is on
       and fails over 10 ns.
     - benches/ripple.sp (max_step_ns).
   * - T1
     - The ring's supply balance holds at 27 C only: supply bench,
       extracted, 9.64% at fs, 0 C and 8.00% at sf, 70 C (own row
       vsupply_temp, 8%); the supply alone moves the reading by up to
       1.15 C after the 1.8 V trim.
     - high
     - The stage-1 trip's supply ratio moved with temperature (its swing
       grew 35 to 39% from 1.5 to 1.95 V at 0 C, 4 to 20% at 70 C; the
       edges bench and stage-1 DC runs). Stage 1 now runs its lvt pair in
       strong inversion (footer L 19 to 6, head L 8 to 1, input NMOS L
       0.15 to 0.5), the NAND's Y5 branch is its copy (S3), and the
       header's switch and C_VDDS are 1.5 times larger for the doubled
       crowbar's sag. Five attempts are in the design notes, "The ring's
       supply balance over temperature".
     - Supply bench at 0, 27 and 70 C at every corner, extracted (rows
       vsupply, vsupply_temp, vsupply_temp_stretch); tempco at 1.5, 1.8
       and 1.95 V through the 1.8 V trim (rows terr_supply,
       terr_supply_stretch); benches/edges.sp (no row). CI run of
       c85d7ae: 1.87 to 5.80% at 0 and 70 C, 2.54 to 4.70% at 27 C;
       -0.64 to +0.76 C over supply and temperature; the 3% stretch row
       missed at ff, fs and sf.
   * - T2
     - The counted period's edge check was copied in five decks and
       generated again by tempco.py.
     - medium
     - One control script, benches/counted.ctl, included by the ring,
       supply, current, ripple, startup and edges decks and by the decks
       that tempco.py and model.py write.
     - Each bench at tt before and after (commits 30dbece and d96f9b1):
       the same figures, to the printed digit (design notes, "One control
       script for the counted period").
   * - T3
     - The trim needs two temperatures.
     - opportunity
     - A one-point trim with b_T held at the typical corner's value (B =
       26.945493, stated once in rtl/korro_conv.sv as L*), a_T through one
       count c1 at T1 (default 40 C): in the on-chip converter korro_conv
       (mode 1) and in the product code (korro.fit: one_point_trim,
       trim_from_code_one_point). T1 chosen from the tempco bench's worst
       error for a trim at each temperature (30, 40 and 50 C: 1.22, 1.10
       and 1.35 C over the corners).
     - Tempco bench at every corner at 1.8 V and for the 30 mismatch
       samples at tt (rows onepoint, ±2.0 C; onepoint_mismatch;
       onepoint_stretch, ±1.0 C, gates nothing); korro_conv's one-point
       cases in rtl/tb_conv.sv (row conv_err) and the one-point
       conversion in the logic bench (row degrees_err). CI run of commit 9d95ce6:
       -1.10 to +0.95 C at the corners, -0.106 to +0.052 C under mismatch;
       the stretch row missed at ff_hot.
   * - U1
     - The core's current passes 1.0 uA over the range: 9 of 45 points
       over it at ff and fs, 1.54 uA at ff, 70 C, 1.95 V (the stage-1
       crowbar through every leak edge).
     - high
     - Fixed: stage 1 with a thick-oxide footer (L 3) over a thin one
       (L 3.5), an lvt head of L 1.75, the lvt pair at L 0.45 and the input
       NMOS at L 0.4, in every cell and the NAND's copy, drawn: half the
       crowbar with the trip's supply ratio kept (design notes, "The core's
       current: stage 1 with a thick-oxide footer"; attempts 6 and 7 there
       missed vsupply and f27_tt).
     - The current bench at every corner, 0, 27 and 70 C, 1.5, 1.8 and
       1.95 V, extracted (row idd_all). CI runs of commits 1833d34 and e7bfe64: 0.108 to 1.54 uA, 9 of 45 points over 1.0 uA (ff and fs). New stage 1, signoff sim on commit f9e3cc2 and the clean-clone CI run of 6e0cdc4: 0.057 to 0.950 uA, none over (ff_hot, 70 C, 1.95 V); 0.367 uA at tt, 27 C, 1.8 V (0.618 before); row met.
   * - U2
     - Standby current is not stated.
     - medium
     - Stated, then fixed where the current was: a breakdown by device
       (ff_hot, 70 C, 1.95 V) put 19.84 of the 19.86 nA on the squarer's
       isolation NOR, whose standard-Vt PMOS at OUT alone held off VDD
       (zb at 0 V turns the other on); the header's switch leaked under
       2 fA. The NOR's PMOS pair is hvt now (design notes, "Standby: the
       isolation NOR").
     - benches/standby.sp: mean I(VDD) with EN low over 100 to 300 us of
       a transient, every corner, 0, 27 and 70 C, 1.95 V (rows standby,
       standby_stretch). CI runs of commits 1833d34 and e7bfe64: 0.0071 to 19.7 nA, over 5 nA at ff_hot and fs at 70 C. With the hvt pair, CI run of commit 6e0cdc4: 0.0046 to 0.038 nA (ff_hot, 70 C); both rows met.
   * - U3
     - The resolution is stated as one count; the ring's noise is not
       analysed.
     - medium
     - A noise bench: seeded trrandom current sources across each leak
       stack, i = n(t) sqrt(q I_stack / T_S), counts from exact OUT edge
       times in back-to-back two-period windows of one free-running run;
       the quantization stated apart; flicker as an estimate (design
       notes, "Resolution from the ring's noise").
     - benches/noise.py at tt, 0, 27 and 70 C and ff_hot, 70 C (rows
       resolution, resolution_stretch, resolution_27; ff_hot by make
       noise-ff);
       the runs without sources and at four times the density in the
       design notes. CI run of commit e7bfe64 (the top device's current from a table): 0.0064, 0.0080 and 0.0097 K at 0, 27 and 70 C (the 0.005 K stretch row missed at all three; 0.0061, 0.0079 and 0.0095 K with the first cut's replica, CI run of 1833d34). CI run of commit 6e0cdc4 (the new stage 1; pass 2 at reltol 3e-4, within 1 % of 1e-4 on the same deck): 0.0056, 0.0068 and 0.0092 K. tt, 27 C, signoff sim on commit de6052e: 0.011 counts without sources, 2.04 times the sigma at four times the density. tt, 27 C, signoff sim on commit 9716f52: 0.012 counts without sources, 1.96 times the sigma at four times the density. ff_hot, 70 C, 1.95 V: make noise-ff, outside CI (signoff sim on commit de6052e, the top device's current from a table): 0.0104 K, quantization 0.076 K.
   * - U4
     - Two-thirds of each conversion's energy goes to settling.
     - opportunity
     - Measured here (energy_core); fewer settle periods are the logic-power
       work's, where a run shows the first counted period equal to a
       steady one at every corner.
     - benches/energy.py: the integral of VDD I(VDD) from start to done as
       korro_ctrl runs a conversion, C_VDDS's charge included, tt, 0, 27
       and 70 C (rows energy_core, energy_core_stretch; the goal fom_core
       with resolution_27). CI runs of commits 1833d34 and e7bfe64: 39.1, 6.09 and 0.70 nJ at 0, 27 and 70 C, two-thirds of each before the count; goal fom_core_pj_k2 0.38 pJ K^2 (e7bfe64: 0.385). CI run of commit 6e0cdc4 (the new stage 1): 24.1, 3.80 and 0.48 nJ, 2.56 nJ of 3.80 before the count; fom_core_pj_k2 0.178 pJ K^2.
   * - U5
     - korro_core has no view an SoC can place, and its leak nodes have
       nothing above them.
     - medium
     - A LEF written from the drawn layout with obstructions on li1 and
       met1 to met5 over the whole block except the pins' access, a
       Verilog stub (cells/korro_core.v), the keep-out in the datasheet.
     - signoff run signoff/korro_core.toml: lef. CI runs of commits 1833d34 and e7bfe64: lef passed, with DRC, LVS and pex; make lef-route in .ci/run. CI run of commit 6e0cdc4 (the new stage 1, the block's outline unchanged): lef, DRC, LVS (152 devices) and pex passed.
   * - U6
     - The controller's clock costs thirty times the core, idle too.
     - high
     - Not fixed here: the logic-power work (clock gating, a clock request,
       the logic's power from the routed netlist as rows) closes it. The
       datasheet says plainly that the clock is not in Korro's energy.
     - None yet: the logic-power work's power rows.
   * - U7
     - At hot corners the count steps 0.19 K at a time.
     - medium
     - Not fixed here: the logic-power work's programmable number of counted
       periods closes it. The noise bench states the quantization apart
       (q_sigma_t_k) and sigma_T at ff_hot, 70 C.
     - make noise-ff (outside CI; signoff sim on commit de6052e): 0.0104 K
       of noise against 0.076 K of quantization at ff_hot, 70 C; on commit
       f164984 (the new stage 1): 0.0113 K against 0.073 K (117.5 counts);
       the logic-power work's rows.
   * - U8
     - P_leak is timed by the stage-1 trip, not by the P-leak stack.
     - medium
     - Not fixed here: the P_leak rework closes it.
     - None yet: the P_leak rework's ring and tempco runs.
   * - U9
     - idd_all with vddd below VDD: EN and NLEAK hold PMOS gates partly
       on.
     - medium
     - None (row idd holds); the datasheet states it.
     - Current bench, ff_hot, vddd 1.6 V (signoff sim, commit 15cbd21):
       1.22 uA at 70 C, 1.95 V.
