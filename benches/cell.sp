Korro one-cell bench: one leak edge of korro_cell in N_leak, with its real neighbours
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
  let tdk = tx + 0.2e-6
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
