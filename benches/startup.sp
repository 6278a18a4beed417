Korro start-up bench: periods from enable to the first steady full-swing period
* The set-up of benches/ring.sp; every ring node starts from 0 V (VDDS is
* clamped while EN is low). EN rises at 2 us. Counted run to OUT's 8th
* rising edge; the steady period T is the mean of periods 5 to 7.
* The first period k (OUT rise k to rise k+1) within 10% of T, whose OUT
* swings rail to rail, starts the steady oscillation; the figure is the time
* from EN to its start, in steady periods.
* Figure: periods.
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
save v(out) v(en) v(vdd)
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
while k < 8
  delete all
  stop when v(out) < 0.9
  resume
  delete all
  stop when v(out) > 0.9
  resume
  let k = k + 1
end
delete all
meas tran ten when v(en)=0.9 rise=1
let r = vector(8)
let j = 1
while j < 9
  meas tran rj when v(out)=0.9 rise=$&j
  let r[j - 1] = rj
  let j = j + 1
end
let tsteady = (r[7] - r[4]) / 3
* No steady full-swing period within the run: 99, far over any limit.
let periods = 99
let j = 0
while j < 7
  let ra = r[j]
  let rb = r[j + 1]
  let pj = rb - ra
  meas tran omin min v(out) from=ra to=rb
  meas tran omax max v(out) from=ra to=rb
  let full = (omin lt 0.1 * v(vdd)[0]) * (omax gt 0.9 * v(vdd)[0])
  if abs(pj - tsteady) lt 0.1 * tsteady
    if full gt 0.5
      let periods = (r[j] - ten) / tsteady
      break
    end
  end
  let j = j + 1
end
echo "periods = $&periods"
.endc
.end
