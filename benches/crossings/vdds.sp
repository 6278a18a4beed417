Korro VDDS bench: the header's settling and DC drop, and the squarer's OUT swing, in the core
vdd vdd 0 {vdd}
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
save v(out) v(en) v(vdd) v(vlog) v(xdut.vdds)
* OUT's edges are counted from 20 us, once VDDS has settled: at 70 C, 1.5 V
* OUT rises at enable and again while VDDS rises (ss: 3.24 and 3.44 us)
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
meas tran c2 when v(out)=0.9 rise=2 td=20u
meas tran c3 when v(out)=0.9 rise=3 td=20u
let tmx = (c3 - c2) / 500
set tmxs = "$&tmx"
destroy all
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
let vlh = 0.5 * v(vlog)[0]
meas tran ten when v(en)=vlh rise=1
meas tran r2 when v(out)=0.9 rise=2 td=20u
meas tran r3 when v(out)=0.9 rise=3 td=20u
meas tran vmean avg v(xdut.vdds) from=r2 to=r3
meas tran vmax max v(xdut.vdds) from=r2 to=r3
meas tran vmin min v(xdut.vdds) from=r2 to=r3
meas tran omin min v(out) from=r2 to=r3
meas tran omax max v(out) from=r2 to=r3
let v90 = 0.9 * vh
meas tran t90 when v(xdut.vdds)=v90 rise=1
let vset = vmean - 0.01 * vh
meas tran tset when v(xdut.vdds)=vset rise=1
let t90_ns = (t90 - ten) * 1e9
let tset_ns = (tset - ten) * 1e9
let drop_mv = (vh - vmean) * 1e3
let droop_mv = (vmax - vmin) * 1e3
let out_swing = (omax - omin) / vh
echo "t90_ns = $&t90_ns"
echo "tset_ns = $&tset_ns"
echo "drop_mv = $&drop_mv"
echo "droop_mv = $&droop_mv"
echo "out_lo_v = $&omin"
echo "out_hi_v = $&omax"
echo "out_swing = $&out_swing"
.endc
.end
