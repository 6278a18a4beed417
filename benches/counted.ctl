* Korro: the counted period, control lines shared by every ring bench.
*
* Included inside a deck's .control section (`.include $ROOT/benches/counted.ctl`;
* tempco.py and model.py write the absolute path), so ngspice reads it in place
* when it reads the deck: a plain ngspice `source` would load it as a circuit of
* its own and make that the current one.
*
* One counted run from the deck's operating state: a transient with uic from 0
* (or `resume`s of it) that waits for
*   VDDS settled (csettle = 1: $csnode over $vsets), then OUT high and OUT low
*   cskip times (OUT's rise at enable and its first real fall), then the counted
*   rise ra, fall fa, ..., rise rb: cper whole periods;
* each wait with a time-out of $ntos predicted periods of $tpws s ("the ring
* stopped": quit 1). The step bound is $tmxs; when it turns out more than 10%
* over 1/1000 of the measured period, the run is made once more at 1/1000
* (time-out 4 periods), up to cpasses passes. Then each counted period must
* hold one OUT rise through 0.9 V and (cleak = 1) one fall of each leak node
* Y1 to Y5 through $vhalfs, or quit 1.
*
* Inputs (set strings): cerr, the start of each error message ("BENCH: error"
* and where; by setcs, since set lowers its case), tpws, tmxs, ntos, vsets,
* vhalfs, csettle, csnode, cskip, cper, cpasses, cleak.
* Outputs: vectors ra, fa, rb, tper ((rb - ra) / cper) in the current plot; set
* strings tmxs (the bound of the last pass), pass (1 or 2), tws (the time of
* the wait before ra: OUT's fall before the counted periods), tw0, tw1, ... (each
* wait's stop); after a second pass tpws is the measured period and ntos 4.
set cok = 0
if $?cerr + $?tpws + $?tmxs + $?ntos + $?vsets + $?vhalfs + $?csettle + $?csnode + $?cskip + $?cper + $?cpasses + $?cleak = 12
  set cok = 1
end
if $cok = 0
  echo "counted.ctl: error: an input is not set (cerr tpws tmxs ntos vsets vhalfs csettle csnode cskip cper cpasses cleak)"
  quit 1
end
* the waits: cnw in all; tws at wait ci0, fa from wait ci1, rb from wait ci2
let cnw = $csettle + 2 * $cskip + 2 * $cper + 1
let ci0 = $csettle + 2 * $cskip - 1
let ci1 = ci0 + 1
let ci2 = ci0 + 2 * $cper
set cnws = "$&cnw"
set ci0s = "$&ci0"
set ci1s = "$&ci1"
set ci2s = "$&ci2"
set cok = 0
if $cnws le 16 and $ci0s ge 0
  set cok = 1
end
if $cok = 0
  echo "counted.ctl: error: $cnws waits (16 at most) from csettle $csettle, cskip $cskip, cper $cper"
  quit 1
end
set pass = 1
destroy all
repeat 2
  foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $w ge $cnws
      break
    end
    delete all
    if $w = 0
      let tlim = $ntos * $tpws
    else
      let tlim = time[length(time) - 1] + $ntos * $tpws
    end
    set tlims = "$&tlim"
    stop when time > $tlims
* wait w: the settling, else OUT high (even k) or low (odd k), k counted from OUT's first wait
* (numbers only, no vectors: an `if` that cannot evaluate is taken as false)
    if $w lt $csettle
      stop when $csnode > $vsets
    else
      if $w - $csettle - 2 * floor(($w - $csettle) / 2) lt 0.5
        stop when v(out) > 0.9
      else
        stop when v(out) < 0.9
      end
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
      echo "$cerr: the ring stopped: wait $w met no edge within $ntos predicted periods of $tpws s"
      quit 1
    end
    set tw$w = "$&tnow"
    if $w = $ci0s
      set tws = "$&tnow"
    end
    if $w = $ci1s
      set cwf = "$&tnow"
    end
    if $w = $ci2s
      set cwb = "$&tnow"
    end
  end
  delete all
  meas tran ra when v(out)=0.9 rise=1 td=$tws
  meas tran fa when v(out)=0.9 fall=1 td=$cwf
  meas tran rb when v(out)=0.9 rise=1 td=$cwb
  let tper = (rb - ra) / $cper
* bound over 1/1000 of the period by more than 10%: once more at 1/1000
  if $tmxs le 1.1e-3 * tper or $pass ge $cpasses
    break
  end
  let tmx = 1e-3 * tper
  set tmxs = "$&tmx"
  set tpws = "$&tper"
  set ntos = 4
  set pass = 2
  destroy all
end
* the counted periods: cper OUT rises, cper falls of each leak node
let n = length(time)
let win = (time[1,n-1] gt ra - 1e-3 * tper) * (time[1,n-1] lt rb - 1e-3 * tper)
let ob = v(out) gt 0.9
let out_rises = mean(((ob[1,n-1] - ob[0,n-2]) gt 0.5) * win) * (n - 1)
set edges = 0
if $cleak = 0
  if abs(out_rises - $cper) lt 0.5
    set edges = 1
  end
  if $edges = 0
    echo "$cerr: the counted periods from $&ra s hold $&out_rises OUT rises ($cper expected)"
    quit 1
  end
else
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
  if abs(out_rises - $cper) lt 0.5 and vecmax(abs(y_falls - $cper)) lt 0.5
    set edges = 1
  end
  if $edges = 0
    echo "$cerr: the counted periods from $&ra s hold $&out_rises OUT rises and leak-node falls $&y_falls ($cper and $cper each expected)"
    quit 1
  end
end
