Korro supply bench: N_leak frequency of korro_core from 1.5 to 1.95 V
* The set-up of benches/ring.sp (EN, NLEAK, PLEAK from vddd through 1 kohm
* with 1 ns edges; OUT loads a kit inverter), with VDD set by the bench to
* 1.5, 1.65, 1.8 and 1.95 V in turn (design review R2).
* Each run is counted: it stops at OUT's 6th rising edge and takes the mean
* of periods 3 to 5. The step bound is 1/1000 of the period, from one coarse
* pass at the first supply (see benches/ring.sp).
* Figures: f_150 ... f_195 (Hz, at 1.50 ... 1.95 V) and fchange_pct = (max - min) / f(1.8 V)
* in percent.
.param vsup = {vdd}
vdd vdd 0 {vsup}
vlog vlog 0 {vddd}
ven en0 0 pulse(0 {vddd} 2u 1n 1n 1 2)
ren en0 en 1k
rnl vlog nleak 1k
rpl 0 pleak 1k
xdut vdd 0 en nleak pleak out korro_core
xli 0 out vlog 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xlp vlog out 0 vlog sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
.control
set num_threads=1
save v(out)
alterparam vsup = 1.5
reset
stop when v(out) > 0.9
tran 1u 2 0 20u uic
let k = 1
while k < 4
  delete all
  stop when v(out) < 0.9
  resume
  delete all
  stop when v(out) > 0.9
  resume
  let k = k + 1
end
delete all
meas tran c2 when v(out)=0.9 rise=2
meas tran c4 when v(out)=0.9 rise=4
let tmx = (c4 - c2) / 2000
set tmxs = "$&tmx"
destroy all
foreach vs 150 165 180 195
  let vv = $vs / 100
  alterparam vsup = $&vv
  reset
  stop when v(out) > 0.9
  tran 100n 2 0 $tmxs uic
  let k = 1
  while k < 6
    delete all
    stop when v(out) < 0.9
    resume
    delete all
    stop when v(out) > 0.9
    resume
    let k = k + 1
  end
  delete all
  meas tran t2 when v(out)=0.9 rise=3
  meas tran t5 when v(out)=0.9 rise=6
  let f = 3 / (t5 - t2)
  set f_$vs = "$&f"
  echo "f_$vs = $&f"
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
