Korro modes bench: P_leak, Standard and the reserved setting (both leak) oscillate
.param nlv = 0 plv = 1
vdd vdd 0 {vdd}
vlog vlog 0 {vddd}
ven en0 0 pulse(0 {vddd} 2u 1n 1n 1 2)
ren en0 en 1k
vnl nl0 0 {nlv*vddd}
rnl nl0 nleak 1k
vpl pl0 0 {plv*vddd}
rpl pl0 pleak 1k
xdut vdd 0 en nleak pleak out korro_core
xli 0 out vlog 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xlp vlog out 0 vlog sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
.control
set num_threads=1
save v(out)
foreach mode 1 2 3
  if $mode = 1
    alterparam nlv = 0
    alterparam plv = 1
  end
  if $mode = 2
    alterparam nlv = 0
    alterparam plv = 0
  end
  if $mode = 3
    alterparam nlv = 1
    alterparam plv = 1
  end
  reset
  stop when v(out) > 0.9
  tran 1n 2 0 20u uic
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
  stop when v(out) > 0.9
  tran 1n 2 0 $tmxs uic
  let k = 1
  while k < 5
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
  meas tran r5 when v(out)=0.9 rise=5
  let f = 2 / (r5 - r3)
  set f_$mode = "$&f"
  destroy all
end
echo "f_pleak = $f_1"
echo "f_standard = $f_2"
echo "f_reserved = $f_3"
.endc
.end
