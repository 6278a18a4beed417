Korro edges bench: the counted period split into its five leak edges and the fast wave, at 1.5 and 1.95 V
* No row: a diagnostic of the supply bench's period (Korro design notes, "The ring's
* supply balance over temperature"). Prints, for each leak node Y1 to Y5, its leak
* time (from its stage-1 rise to the next stage's first rise through 0.2 V), its
* creep (the next stage's rise from 0.2 V to VDD/2, until the keeper snaps), Y at
* the leak's start and at the next stage's trip, and VDDS over the period.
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
save v(out) v(vdd) v(tk) v(xdut.vdds) v(xdut.y1) v(xdut.y2) v(xdut.y3) v(xdut.y4) v(xdut.y5) v(xdut.xrng.a1) v(xdut.xrng.x1) v(xdut.xrng.x2) v(xdut.tap) v(xdut.xrng.x4) v(xdut.xrng.x5)
stop when time > 2n
tran 1n 1 0 1n uic
* predicted period at 1.5 V: ln f = 5968 K (1/300.15 K - 1/T) + ln 1400 Hz (tt, first cut); then the last supply's
let tk = mean(v(tk)) + 273.15
let tpw = exp(5968 / tk - 5968 / 300.15) / 1400
set tpws = "$&tpw"
* time-out: 20 predicted periods a wait (the corners spread f about 6x), 4 once a period is known
set ntos = 20
destroy all
foreach vs 150 195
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
* one counted period (benches/counted.ctl), as the supply bench's
  setcs cerr = "edges bench: error at $vs"
  set csettle = 1
  set csnode = "v(xdut.vdds)"
  set cskip = 1
  set cper = 1
  set cpasses = 2
  set cleak = 1
  .include $ROOT/benches/counted.ctl
* edge k: X_k (the cell's stage-1 output; a1 for the NAND) rises through VDD/2
* (Y_k starts to leak), X_(k+1) rises through 0.2 V (Y_k has reached the next
* stage's trip: leak part), then through VDD/2 (the keeper has snapped Y_k: creep).
  meas tran tm1 when v(xdut.xrng.x1)=$vhalfs rise=1 td=$&ra
  meas tran tl1 when v(xdut.xrng.x1)=0.2 rise=1 td=$&ra
  meas tran tm2 when v(xdut.xrng.x2)=$vhalfs rise=1 td=$&ra
  meas tran tl2 when v(xdut.xrng.x2)=0.2 rise=1 td=$&ra
  meas tran tm3 when v(xdut.tap)=$vhalfs rise=1 td=$&ra
  meas tran tl3 when v(xdut.tap)=0.2 rise=1 td=$&ra
  meas tran tm4 when v(xdut.xrng.x4)=$vhalfs rise=1 td=$&ra
  meas tran tl4 when v(xdut.xrng.x4)=0.2 rise=1 td=$&ra
  meas tran tm5 when v(xdut.xrng.x5)=$vhalfs rise=1 td=$&ra
  meas tran tl5 when v(xdut.xrng.x5)=0.2 rise=1 td=$&ra
  meas tran tm6 when v(xdut.xrng.a1)=$vhalfs rise=1 td=$&ra
  meas tran tl6 when v(xdut.xrng.a1)=0.2 rise=1 td=$&ra
  meas tran yt1 find v(xdut.y1) at=tl2
  meas tran ys1 find v(xdut.y1) at=tm1
  meas tran yt2 find v(xdut.y2) at=tl3
  meas tran ys2 find v(xdut.y2) at=tm2
  meas tran yt3 find v(xdut.y3) at=tl4
  meas tran ys3 find v(xdut.y3) at=tm3
  meas tran yt4 find v(xdut.y4) at=tl5
  meas tran ys4 find v(xdut.y4) at=tm4
  meas tran yt5 find v(xdut.y5) at=tl6
  meas tran ys5 find v(xdut.y5) at=tm5
  meas tran vdm avg v(xdut.vdds) from=$&ra to=$&rb
  meas tran vdmin min v(xdut.vdds) from=$&ra to=$&rb
  let lk1 = (tl2 - tm1) * 1e6
  let cr1 = (tm2 - tl2) * 1e6
  let lk2 = (tl3 - tm2) * 1e6
  let cr2 = (tm3 - tl3) * 1e6
  let lk3 = (tl4 - tm3) * 1e6
  let cr3 = (tm4 - tl4) * 1e6
  let lk4 = (tl5 - tm4) * 1e6
  let cr4 = (tm5 - tl5) * 1e6
  let lk5 = (tl6 - tm5) * 1e6
  let cr5 = (tm6 - tl6) * 1e6
  let ef = (tper - (tm6 - tm1)) * 1e6
  echo "leak1_us_$vs = $&lk1"
  echo "creep1_us_$vs = $&cr1"
  echo "ystart1_v_$vs = $&ys1"
  echo "ytrip1_v_$vs = $&yt1"
  echo "leak2_us_$vs = $&lk2"
  echo "creep2_us_$vs = $&cr2"
  echo "ystart2_v_$vs = $&ys2"
  echo "ytrip2_v_$vs = $&yt2"
  echo "leak3_us_$vs = $&lk3"
  echo "creep3_us_$vs = $&cr3"
  echo "ystart3_v_$vs = $&ys3"
  echo "ytrip3_v_$vs = $&yt3"
  echo "leak4_us_$vs = $&lk4"
  echo "creep4_us_$vs = $&cr4"
  echo "ystart4_v_$vs = $&ys4"
  echo "ytrip4_v_$vs = $&yt4"
  echo "leak5_us_$vs = $&lk5"
  echo "creep5_us_$vs = $&cr5"
  echo "ystart5_v_$vs = $&ys5"
  echo "ytrip5_v_$vs = $&yt5"
  echo "fast_us_$vs = $&ef"
  echo "vdds_mean_v_$vs = $&vdm"
  echo "vdds_min_v_$vs = $&vdmin"
  let f = 1 / tper
  set f_$vs = "$&f"
  set tpws = "$&tper"
  set ntos = 4
  echo "f_$vs = $&f"
  echo "bound_s_$vs = $tmxs"
  echo "passes_$vs = $pass"
  destroy all
end
.endc
.end
