Korro current bench: mean VDD current of korro_core in N_leak, over whole periods
* The set-up of benches/ring.sp. The controller is not in this bench (the
* row excludes the counter); EN, NLEAK and PLEAK come from vddd, OUT loads a
* kit inverter on vddd, so VDD feeds the core alone.
* Counted run: it stops at OUT's 6th rising edge; the current is the mean of
* i(vdd) over periods 3 to 5, from the transient (not from .op).
* Figure: idd_ua.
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
save v(out) i(vdd)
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
meas tran iavg avg i(vdd) from=t2 to=t5
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
