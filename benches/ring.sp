Korro ring bench: N_leak frequency of korro_core, and OUT's high and low time
vdd vdd 0 {vdd}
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
* time-out: 100 predicted periods a wait. The corners spread f about 6x; a
* ring 30 times slower (a leak device of the wrong kind) is slow, not
* stopped, and its frequency is measured.
set ntos = 100
* one counted period (benches/counted.ctl): VDDS settled, OUT high, OUT low,
* then rise ra, fall fa, rise rb; second pass at 1/1000 of the period; the
* edge check
setcs cerr = "ring bench: error"
set csettle = 1
set csnode = "v(xdut.vdds)"
set cskip = 1
set cper = 1
set cpasses = 2
set cleak = 1
.include $ROOT/benches/counted.ctl
let f_hz = 1 / tper
let hi_ns = (fa - ra) * 1e9
let lo_ns = (rb - fa) * 1e9
let bound_ns = $tmxs * 1e9
echo "f_hz = $&f_hz"
echo "hi_ns = $&hi_ns"
echo "lo_ns = $&lo_ns"
echo "bound_ns = $&bound_ns"
echo "passes = $pass"
.endc
.end
