Korro one-cell bench: one leak edge of korro_cell in N_leak, with its real neighbours
* Not a locked row; run first when sizing the cell (design review R1, R2, R8).
* Driver: a korro_cell in Standard mode (fast edges) fed from a pulse source
* through 10 kohm. DUT: korro_cell in N_leak. Load: a korro_cell (the real
* next stage, whose X is the DUT's keeper gate K), with its own supply vld so
* its stage-1 crowbar current can be read, and a second cell behind it.
* Static copy xst: A low (X high), Y held 0.25 V under VDDS by vyf, so the
* timing current (leak stack plus junctions, less the opposing PMOS leakage)
* is read as the mean of i(vyf) over the edge.
* The driver pulls Y up at 1 us and lets the leak start at 21 us, so the
* leak stack's inner nodes start as in the running ring (no .op state).
* Prints at 1.5 V and 1.95 V (the supply range):
*   tleak_us  DUT X rising to the load's X leaving 0.2 V (one leak time)
*   swing_v   S = Y before the edge less Y when the load trips
*   ileak_pa  timing current, Y at VDDS - 0.25 V
*   cy_ff     C_Y = I * t_leak / S
*   iload_na  load cell's mean supply current during the edge (crowbar)
* The run stops once the load has tripped (one edge, no fixed long window).
.include $ROOT/cells/korro_cell.spice
vsup vdds 0 {vdd}
vld vddl 0 {vdd}
vin in 0 pulse(0 {vdd} 1u 20n 20n 20u 1)
rin in a0 10k
xdrv a0 xd a 0 vdds 0 0 vdds 0 korro_cell
xdut a x y xl 0 vdds 0 vdds 0 korro_cell
xload y xl y2 x2 0 vddl 0 vddl 0 korro_cell
xl2 y2 x2 y3 0 0 vddl 0 vddl 0 korro_cell
vyf yf 0 {vdd-0.25}
xst 0 xs yf 0 0 vdds 0 vdds 0 korro_cell
.control
set num_threads=1
save v(a) v(y) v(x) v(xl) i(vyf) i(vld)
foreach vs 1.5 1.95
  alter vsup dc=$vs
  alter vld dc=$vs
  alter @vin[pulse] = [ 0 $vs 1u 20n 20n 20u 1 ]
  let vf = $vs - 0.25
  alter vyf dc = $&vf
  let vh = $vs/2
  stop when time > 25u
  tran 10n 40m 0 1u uic
  delete all
  stop when v(xl) > 1.2
  resume
  meas tran tx when v(x)=vh rise=1 td=20u
  let tdk = tx + 2e-6
  meas tran tl when v(xl)=vh rise=1 td=$&tdk
  meas tran ystart find v(y) at=20u
  meas tran tk when v(xl)=0.2 rise=1 td=$&tdk
  meas tran ytrip find v(y) at=tk
  let tleak = (tk - tx) * 1e6
  let swing = ystart - ytrip
  meas tran ileakm avg i(vyf) from=tx to=tk
  let ileak = -ileakm * 1e12
  let cy = ileak * tleak / swing * 1e-3
  meas tran iload avg i(vld) from=tx to=tl
  let iloadn = -iload * 1e9
  echo "tleak_us_$vs = $&tleak"
  echo "swing_v_$vs = $&swing"
  echo "ileak_pa_$vs = $&ileak"
  echo "cy_ff_$vs = $&cy"
  echo "iload_na_$vs = $&iloadn"
  delete all
  destroy all
end
.endc
.end
