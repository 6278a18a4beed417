Korro current bench: mean VDD current of korro_core in N_leak over one whole steady period
vdd vdd 0 {vdd}
vlog vlog 0 {vddd}
ven en0 0 pulse(0 {vddd} 2u 1n 1n 1 2)
ren en0 en 1k
rnl vlog nleak 1k
rpl 0 pleak 1k
xdut vdd 0 en nleak pleak out korro_core
* no controller (the row excludes the counter): VDD feeds the core alone
* OUT load: sky130_fd_sc_hd__inv_1 on vddd
xli 0 out vlog 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xlp vlog out 0 vlog sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
* the run's temperature, for the predicted period
btk tk 0 v = temper
.control
set num_threads=1
save v(out) v(vdd) i(vdd) v(tk) v(xdut.vdds) v(xdut.y1) v(xdut.y2) v(xdut.y3) v(xdut.y4) v(xdut.y5)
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
* one counted period (benches/counted.ctl), as the ring bench's
setcs cerr = "current bench: error"
set csettle = 1
set csnode = "v(xdut.vdds)"
set cskip = 1
set cper = 1
set cpasses = 2
set cleak = 1
.include $ROOT/benches/counted.ctl
* from the transient, not from .op
meas tran iavg avg i(vdd) from=ra to=rb
let idd_ua = -iavg * 1e6
let f_hz = 1 / tper
let bound_ns = $tmxs * 1e9
echo "idd_ua = $&idd_ua"
echo "f_hz = $&f_hz"
echo "bound_ns = $&bound_ns"
echo "passes = $pass"
.endc
.end
