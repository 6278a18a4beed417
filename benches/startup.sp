Korro start-up bench: periods from enable to the first steady full-swing period
vdd vdd 0 {vdd}
vlog vlog 0 {vddd}
ven en0 0 pulse(0 {vddd} 2u 1n 1n 1 2)
ren en0 en 1k
rnl vlog nleak 1k
rpl 0 pleak 1k
* every ring node starts from 0 V (VDDS clamped while EN is low); EN rises at 2 us
xdut vdd 0 en nleak pleak out korro_core
* OUT load: sky130_fd_sc_hd__inv_1 on vddd
xli 0 out vlog 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xlp vlog out 0 vlog sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
* the run's temperature, for the predicted period
btk tk 0 v = temper
.control
set num_threads=1
save v(out) v(vdd) v(en) v(tk) v(xdut.vdds) v(xdut.y1) v(xdut.y2) v(xdut.y3) v(xdut.y4) v(xdut.y5)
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
let vfull = mean(v(vdd))
set vfulls = "$&vfull"
* time-out: 20 predicted periods a wait (the corners spread f about 6x)
set ntos = 20
* one counted period (benches/counted.ctl) without the VDDS wait: OUT's
* rises 1 to 3 from enable with the falls between are skipped, rise 4 to 5 is
* the steady period (ra, rb); second pass at 1/1000 of it; the edge check
setcs cerr = "startup bench: error"
set csettle = 0
set csnode = "none"
set cskip = 3
set cper = 1
set cpasses = 2
set cleak = 1
.include $ROOT/benches/counted.ctl
* the first period k (rise k to k+1, k = 1 to 4) within 10% of the steady one
* with OUT rail to rail starts the steady oscillation; periods is its start's
* time from enable in steady periods (rises before it, at power-up or while
* VDDS rises, count only as time)
meas tran ten when v(en)=0.9 rise=1
let r = vector(5)
meas tran r1 when v(out)=0.9 rise=1
meas tran r2 when v(out)=0.9 rise=2
meas tran r3 when v(out)=0.9 rise=3
let r[0] = r1
let r[1] = r2
let r[2] = r3
let r[3] = ra
let r[4] = rb
set found = 0
foreach j 0 1 2 3
  if $found = 0
    let rj = r[$j]
    let rk = r[$j + 1]
    meas tran omin min v(out) from=$&rj to=$&rk
    meas tran omax max v(out) from=$&rj to=$&rk
    let full = (omin lt 0.1 * $vfulls) * (omax gt 0.9 * $vfulls)
    if abs(rk - rj - tper) lt 0.1 * tper and full gt 0.5
      let periods = (rj - ten) / tper
      set found = 1
    end
  end
end
if $found = 0
  echo "startup bench: no steady full-swing period among the first four, so 99 periods (over the limit)"
  let periods = 99
end
let f_hz = 1 / tper
let bound_ns = $tmxs * 1e9
echo "periods = $&periods"
echo "f_hz = $&f_hz"
echo "bound_ns = $&bound_ns"
echo "passes = $pass"
.endc
.end
