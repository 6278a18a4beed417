Korro header bench: VDDS droop within a ring period, and 10 MHz ripple from VDD to VDDS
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
save v(out) v(vdd) v(xdut.vdds)
* OUT's edges are counted from 20 us, once VDDS has settled: OUT can rise
* at enable and again while VDDS rises
stop when time > 20u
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
meas tran c2 when v(out)=0.9 rise=1 td=20u
meas tran c4 when v(out)=0.9 rise=3 td=20u
let tmx = (c4 - c2) / 4000
set tmxs = "$&tmx"
destroy all
* Pass 2: no ripple.
stop when time > 20u
tran 100n 2 0 $tmxs uic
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
let vh = v(vdd)[0]
meas tran r3 when v(out)=0.9 rise=2 td=20u
meas tran r4 when v(out)=0.9 rise=3 td=20u
meas tran vmean avg v(xdut.vdds) from=r3 to=r4
meas tran vmax max v(xdut.vdds) from=r3 to=r4
meas tran vmin min v(xdut.vdds) from=r3 to=r4
let droop_mv = (vmax - vmin) * 1e3
let drop_mv = (vh - vmean) * 1e3
set trs = "$&r3"
set droops = "$&droop_mv"
set drops = "$&drop_mv"
let tw0 = r3 + 3e-6
let tw1 = tw0 + 50 / 10e6
let tend = r3 + 8e-6
set tends = "$&tend"
set tw0s = "$&tw0"
set tw1s = "$&tw1"
destroy all
* Pass 3: ripple from OUT's 3rd rising edge.
alterparam rip = 0.025
alterparam tr = $trs
reset
stop when time > $tends
tran 100n 2 0 $tmxs uic
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let win = (time[0,n-2] gt $tw0s) * (time[1,n-1] lt $tw1s)
let wph = 2 * pi * 10e6 * (time - $trs)
let ss = sin(wph)
let cc = cos(wph)
let tw = mean(dt * win) * (n - 1)
let vs = v(xdut.vdds)
let vd = v(vdd)
let ms = mean(0.5 * (vs[0,n-2] + vs[1,n-1]) * dt * win) * (n - 1) / tw
let md = mean(0.5 * (vd[0,n-2] + vd[1,n-1]) * dt * win) * (n - 1) / tw
let ys = (vs - ms) * ss
let yc = (vs - ms) * cc
let xs = (vd - md) * ss
let xc = (vd - md) * cc
let avs = mean(0.5 * (ys[0,n-2] + ys[1,n-1]) * dt * win) * (n - 1) * 2 / tw
let avc = mean(0.5 * (yc[0,n-2] + yc[1,n-1]) * dt * win) * (n - 1) * 2 / tw
let bs = mean(0.5 * (xs[0,n-2] + xs[1,n-1]) * dt * win) * (n - 1) * 2 / tw
let bc = mean(0.5 * (xc[0,n-2] + xc[1,n-1]) * dt * win) * (n - 1) * 2 / tw
let vdds_10m_db = 20 * log10(sqrt(avs * avs + avc * avc) / sqrt(bs * bs + bc * bc))
let vdd_10m_mv = sqrt(bs * bs + bc * bc) * 1e3
let maxstep_ns = vecmax(dt * win) * 1e9
let window_us = tw * 1e6
echo "droop_mv = $droops"
echo "drop_mv = $drops"
echo "vdds_10m_db = $&vdds_10m_db"
echo "vdd_10m_mv = $&vdd_10m_mv"
echo "window_us = $&window_us"
echo "maxstep_ns = $&maxstep_ns"
.endc
.end
