Korro ripple bench: frequency shift of korro_core under 50 mVpp, 10 MHz supply ripple
.param rip = 0 tr = 1
* ripple from the clean run's OUT fall before the counted periods
vdd vdd 0 dc {vdd} sin({vdd} {rip} 10meg {tr} 0 0)
vlog vlog 0 {vddd}
ven en0 0 pulse(0 {vddd} 2u 1n 1n 1 2)
ren en0 en 1k
rnl vlog nleak 1k
rpl 0 pleak 1k
xdut vdd 0 en nleak pleak out korro_core
* OUT load: sky130_fd_sc_hd__inv_1 on vddd
xli 0 out vlog 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xlp vlog out 0 vlog sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
* the run's temperature, for the predicted period
btk tk 0 v = temper
.control
set num_threads=1
save v(out) v(vdd) v(tk) v(xdut.vdds) v(xdut.y1) v(xdut.y2) v(xdut.y3) v(xdut.y4) v(xdut.y5)
stop when time > 2n
tran 1n 1 0 1n uic
* predicted period: ln f = 5968 K (1/300.15 K - 1/T) + ln 1400 Hz (tt, first cut)
let tk = mean(v(tk)) + 273.15
let tpw = exp(5968 / tk - 5968 / 300.15) / 1400
let tmx = tpw / 1000
let vset = 0.9 * mean(v(vdd))
let vhalf = 0.5 * mean(v(vdd))
set tpws = "$&tpw"
set tmxs = "$&tmx"
set vsets = "$&vset"
set vhalfs = "$&vhalf"
* time-out: 20 predicted periods a wait (the corners spread f about 6x)
set ntos = 20
destroy all
foreach rp 0 1
  if $rp = 1
    alterparam rip = 0.025
    alterparam tr = $trs
    reset
  end
* two counted periods (benches/counted.ctl): VDDS settled, OUT high, OUT low,
* then rises ra, (ra + rb) / 2 and rb with the falls between; the edge check
* holds two OUT rises and two falls of each leak node. Second pass at 1/1000
* of the period in the clean run only: the ripple run keeps the clean run's bound.
  setcs cerr = "ripple bench: error: pass $rp"
  set csettle = 1
  set csnode = "v(xdut.vdds)"
  set cskip = 1
  set cper = 2
  set cpasses = 2
  if $rp = 1
    set cpasses = 1
  end
  set cleak = 1
  .include $ROOT/benches/counted.ctl
  let f = 1 / tper
  set f_$rp = "$&f"
  if $rp = 0
    set trs = "$tws"
    set pass0 = "$pass"
    set tpws = "$&tper"
    set ntos = 4
  end
  if $rp = 1
* largest time step while the ripple is on, to the last counted rise
    let dt = time[1,n-1] - time[0,n-2]
    let on = (time[1,n-1] gt $trs) * (time[1,n-1] lt rb)
    let max_step_ns = vecmax(dt * on) * 1e9
    let out_edges = out_rises / 2
    set mss = "$&max_step_ns"
    set oes = "$&out_edges"
  end
  destroy all
end
let fshift_pct = abs($f_1 - $f_0) / $f_0 * 100
let bound_ns = $tmxs * 1e9
echo "f_clean = $f_0"
echo "f_ripple = $f_1"
echo "fshift_pct = $&fshift_pct"
echo "out_edges = $oes"
echo "max_step_ns = $mss"
echo "bound_ns = $&bound_ns"
echo "passes = $pass0"
if $mss gt 10
  echo "ripple bench: error: the largest time step while the ripple is on is $mss ns, over 10 ns"
  quit 1
end
.endc
.end
