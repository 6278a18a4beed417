Korro ripple bench: frequency shift of korro_core under 50 mVpp, 10 MHz supply ripple
* The set-up of benches/ring.sp. VDD = {vdd} + 25 mV sin(10 MHz) from
* OUT's 3rd rising edge on (design review R4, R10: the ripple runs only over
* the measured periods, after the ring has settled).
* Pass 1 (coarse) sets the step bound, pass 2 runs without ripple, pass 3
* with it; both count OUT rising edges 4 to 6 (two ring periods; the
* first rise is OUT going high at enable).
* Figures: fshift_pct = |f_ripple - f_clean| / f_clean in percent, and
* out_edges = OUT rising edges per ring period under ripple (1 expected).
.param rip = 0 tr = 1
vdd vdd 0 dc {vdd} sin({vdd} {rip} 10meg {tr} 0 0)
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
foreach pass 0 1
  if $pass = 1
    alterparam rip = 0.025
    alterparam tr = $tr3s
    reset
  end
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
  meas tran r3 when v(out)=0.9 rise=3
  meas tran r4 when v(out)=0.9 rise=4
  meas tran r6 when v(out)=0.9 rise=6
  let f = 2 / (r6 - r4)
  set f_$pass = "$&f"
  if $pass = 0
    set tr3s = "$&r3"
  end
  if $pass = 1
    let ab = v(out) gt 0.9
    let win = (time gt r4 - 1e-9) * (time lt r6 - 1e-9)
    let n = length(ab)
    let up = (ab[1,n-1] - ab[0,n-2]) gt 0.5
    let out_edges = mean(up * win[1,n-1]) * (n - 1) / 2
    set oes = "$&out_edges"
  end
  destroy all
end
let fshift_pct = abs($f_1 - $f_0) / $f_0 * 100
echo "f_clean = $f_0"
echo "f_ripple = $f_1"
echo "fshift_pct = $&fshift_pct"
echo "out_edges = $oes"
.endc
.end
