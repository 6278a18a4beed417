Korro ripple bench: frequency shift of korro_core under 50 mVpp, 10 MHz supply ripple
.param rip = 0 tr = 1
* ripple from the clean run's OUT fall before the counted periods
vdd vdd 0 dc {vdd} sin({vdd} {rip} 10meg {tr} 0 0)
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
* time-out: 20 predicted periods a wait (the corners spread f about 6x)
set ntos = 20
set pass = 1
destroy all
foreach rp 0 1
  if $rp = 1
    alterparam rip = 0.025
    alterparam tr = $trs
    reset
  end
  repeat 2
* waits: VDDS settled, OUT high, OUT low, then rises ra, rb, rc with the falls between
  foreach w 0 1 2 3 4 5 6 7
    delete all
    if $w = 0
      let tlim = $ntos * $tpws
    else
      let tlim = time[length(time) - 1] + $ntos * $tpws
    end
    set tlims = "$&tlim"
    stop when time > $tlims
    if $w = 0
      stop when v(xdut.vdds) > $vsets
    end
    if $w = 1
      stop when v(out) > 0.9
    end
    if $w = 2
      stop when v(out) < 0.9
    end
    if $w = 3
      stop when v(out) > 0.9
    end
    if $w = 4
      stop when v(out) < 0.9
    end
    if $w = 5
      stop when v(out) > 0.9
    end
    if $w = 6
      stop when v(out) < 0.9
    end
    if $w = 7
      stop when v(out) > 0.9
    end
    if $w = 0
      tran 100n 2 0 $tmxs uic
    else
      resume
    end
    set waited = 0
    let tnow = time[length(time) - 1]
    if tnow lt $tlims
      set waited = 1
    end
    if $waited = 0
      echo "ripple bench: error: the ring stopped: pass $rp wait $w met no edge within $ntos predicted periods of $tpws s"
      quit 1
    end
    set tw$w = "$&tnow"
  end
  delete all
  meas tran ra when v(out)=0.9 rise=1 td=$tw2
  meas tran rb when v(out)=0.9 rise=1 td=$tw4
  meas tran rc when v(out)=0.9 rise=1 td=$tw6
  let tper = (rc - ra) / 2
* bound over 1/1000 of the period by more than 10%: once more at 1/1000 (clean run only)
  if $tmxs le 1.1e-3 * tper or $rp = 1
    break
  end
  let tmx = 1e-3 * tper
  set tmxs = "$&tmx"
  set tpws = "$&tper"
  set ntos = 4
  set pass = 2
  destroy all
  end
* the two counted periods: two OUT rises, two falls of each leak node
  let n = length(time)
  let win = (time[1,n-1] gt ra - 1e-3 * tper) * (time[1,n-1] lt rc - 1e-3 * tper)
  let ob = v(out) gt 0.9
  let out_rises = mean(((ob[1,n-1] - ob[0,n-2]) gt 0.5) * win) * (n - 1)
  let y_falls = vector(5)
  let yb = v(xdut.y1) gt $vhalfs
  let y_falls[0] = mean(((yb[0,n-2] - yb[1,n-1]) gt 0.5) * win) * (n - 1)
  let yb = v(xdut.y2) gt $vhalfs
  let y_falls[1] = mean(((yb[0,n-2] - yb[1,n-1]) gt 0.5) * win) * (n - 1)
  let yb = v(xdut.y3) gt $vhalfs
  let y_falls[2] = mean(((yb[0,n-2] - yb[1,n-1]) gt 0.5) * win) * (n - 1)
  let yb = v(xdut.y4) gt $vhalfs
  let y_falls[3] = mean(((yb[0,n-2] - yb[1,n-1]) gt 0.5) * win) * (n - 1)
  let yb = v(xdut.y5) gt $vhalfs
  let y_falls[4] = mean(((yb[0,n-2] - yb[1,n-1]) gt 0.5) * win) * (n - 1)
  set edges = 0
  if abs(out_rises - 2) lt 0.5 and vecmax(abs(y_falls - 2)) lt 0.5
    set edges = 1
  end
  if $edges = 0
    echo "ripple bench: error: pass $rp: the two counted periods from $&ra s hold $&out_rises OUT rises and leak-node falls $&y_falls (2 and 2 each expected)"
    echo "out_edges = $&out_rises"
    quit 1
  end
  let f = 1 / tper
  set f_$rp = "$&f"
  if $rp = 0
    set trs = "$tw2"
    set tpws = "$&tper"
    set ntos = 4
  end
  if $rp = 1
* largest time step while the ripple is on, to the last counted rise
    let dt = time[1,n-1] - time[0,n-2]
    let on = (time[1,n-1] gt $trs) * (time[1,n-1] lt rc)
    let max_step_ns = vecmax(dt * on) * 1e9
    let out_edges = out_rises / 2
    set mss = "$&max_step_ns"
    set oes = "$&out_edges"
  end
  destroy all
end
let fshift_pct = abs($f_1 - $f_0) / $f_0 * 100
let bound_ns = $tmxs * 1e9
echo "f_clean = $f_0"
echo "f_ripple = $f_1"
echo "fshift_pct = $&fshift_pct"
echo "out_edges = $oes"
echo "max_step_ns = $mss"
echo "bound_ns = $&bound_ns"
echo "passes = $pass"
if $mss gt 10
  echo "ripple bench: error: the largest time step while the ripple is on is $mss ns, over 10 ns"
  quit 1
end
.endc
.end
