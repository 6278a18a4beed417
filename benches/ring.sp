Korro ring bench: N_leak frequency of korro_core, and OUT's shortest high and low time
* korro_core at the corner's VDD; EN, NLEAK and PLEAK from the logic supply
* vddd through 1 kohm with 1 ns edges; OUT loads a sky130_fd_sc_hd__inv_1
* (its two devices, as in the kit's netlist) on vddd, as the controller's
* synchroniser does. EN rises at 2 us. The run is counted, not timed: it
* stops at OUT's 6th rising edge; the first two periods are start-up.
* The step bound is 1/1000 of the period, from a coarse first pass; with the
* tolerances in signoff/korro.toml this agrees with a 50 ns bound to 0.1%.
* Prints f_hz (mean over periods 3 to 5), hi_ns and lo_ns (OUT's shortest
* high and low time over those periods; design review R3 wants >= 500 ns).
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
save v(out)
* Pass 1, coarse: three OUT periods with a large step bound, for the time
* scale only (its figure is not used: a step over about 1/500 of the period
* mis-times the keeper's snap).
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
* Pass 2: step bound 1/1000 of the period; stop at OUT's 6th rising edge.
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
meas tran t3 when v(out)=0.9 rise=4
meas tran t4 when v(out)=0.9 rise=5
meas tran t5 when v(out)=0.9 rise=6
meas tran f2 when v(out)=0.9 fall=3
meas tran f3 when v(out)=0.9 fall=4
meas tran f4 when v(out)=0.9 fall=5
let f_hz = 3 / (t5 - t2)
let hi_ns = min(min(f2 - t2, f3 - t3), f4 - t4) * 1e9
let lo_ns = min(min(t3 - f2, t4 - f3), t5 - f4) * 1e9
echo "f_hz = $&f_hz"
echo "hi_ns = $&hi_ns"
echo "lo_ns = $&lo_ns"
.endc
.end
