Korro supply bench: N_leak frequency of korro_core at 1.5, 1.65, 1.8 and 1.95 V
.param vsup = {vdd}
vdd vdd 0 {vsup}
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
* predicted period at 1.5 V: ln f = 5968 K (1/300.15 K - 1/T) + ln 1400 Hz (tt, first cut); then the last supply's
let tk = mean(v(tk)) + 273.15
let tpw = exp(5968 / tk - 5968 / 300.15) / 1400
set tpws = "$&tpw"
* time-out: 20 predicted periods a wait (the corners spread f about 6x), 4 once a period is known
set ntos = 20
destroy all
foreach vs 150 165 180 195
  let vv = $vs / 100
  alterparam vsup = $&vv
  reset
  let vset = 0.9 * vv
  let vhalf = 0.5 * vv
  set vsets = "$&vset"
  set vhalfs = "$&vhalf"
* 5% under the prediction: a supply a little slower needs no second run
  let tmx = $tpws / 1050
  set tmxs = "$&tmx"
* one counted period (benches/counted.ctl), as the ring bench's
  setcs cerr = "supply bench: error at $vs"
  set csettle = 1
  set csnode = "v(xdut.vdds)"
  set cskip = 1
  set cper = 1
  set cpasses = 2
  set cleak = 1
  .include $ROOT/benches/counted.ctl
  let f = 1 / tper
  set f_$vs = "$&f"
  set tpws = "$&tper"
  set ntos = 4
  echo "f_$vs = $&f"
  echo "bound_s_$vs = $tmxs"
  echo "passes_$vs = $pass"
  destroy all
end
let fl = vector(4)
let fl[0] = $f_150
let fl[1] = $f_165
let fl[2] = $f_180
let fl[3] = $f_195
let fchange_pct = (vecmax(fl) - vecmin(fl)) / fl[2] * 100
echo "fchange_pct = $&fchange_pct"
.endc
.end
