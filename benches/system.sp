Korro system bench: korro_core with korro_ctrl (Icarus, d_cosim) converting once in N_leak
.param vth_l = {vddd/2}
.param vth_s = {vdd/2}
vdd vdd 0 {vdd}
vlog vlog 0 {vddd}

* ---- reference clock and host signals, on vddd, through 1 kohm ---------
vclk clk0 0 pulse(0 {vddd} 0 1n 1n 124n 250n)
rclk clk0 clka 1k
cclk clka 0 10f
vrst rst0 0 pwl(0 0 1.1u 0 1.101u {vddd})
rrst rst0 rsta 1k
vst st0 0 pwl(0 0 2.1u 0 2.101u {vddd} 4.1u {vddd} 4.101u 0)
rst st0 sta 1k

* ---- the sensor core -----------------------------------------------------
xdut vdd 0 en nleak pleak out korro_core
xli 0 out vlog 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xlp vlog out 0 vlog sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52

* ---- bridges -------------------------------------------------------------
abl [clka rsta sta] [clk rst_n start] adcl
.model adcl adc_bridge in_low={vth_l} in_high={vth_l} rise_delay=1p fall_delay=1p
abs [out] [ring] adcs
.model adcs adc_bridge in_low={vth_s} in_high={vth_s} rise_delay=1p fall_delay=1p
atie [hi0 lo0] [hi lo] adcl
vhi hi0 0 {vddd}
vlo lo0 0 0

* ---- the controllers: din = trim_d[19:0] trim_sel trim_we ring cfg[1:0] start rst_n clk
* cfg = 01 (N_leak); outputs dout = count[19:0] err done busy pleak nleak en,
* then trim20[19:0] and trim60[19:0].
actrl [lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+      lo lo ring lo hi start rst_n clk]
+     [c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+      err done busy pleak_d nleak_d en_d
+      ta19 ta18 ta17 ta16 ta15 ta14 ta13 ta12 ta11 ta10
+      ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0
+      tb19 tb18 tb17 tb16 tb15 tb14 tb13 tb12 tb11 tb10
+      tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0] korro_ctrl_cosim
.model korro_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/korro_ctrl_cosim.vvp"]
+ delay=1n

* ---- controller outputs to the core: logic-supply levels, 1 ns edges, 1 kohm
adrv [en_d nleak_d pleak_d] [en1 nleak1 pleak1] dacl
.model dacl dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
ren en1 en 1k
rnl nleak1 nleak 1k
rpl pleak1 pleak 1k

* ---- read-out: 0 / 1 V bits, weighted sums -------------------------------
aread [c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done err]
+     [v19 v18 v17 v16 v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 vdone verr] dacr
.model dacr dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
bcount count 0 v = v(v0) + 2*v(v1) + 4*v(v2) + 8*v(v3) + 16*v(v4)
+ + 32*v(v5) + 64*v(v6) + 128*v(v7) + 256*v(v8) + 512*v(v9)
+ + 1024*v(v10) + 2048*v(v11) + 4096*v(v12) + 8192*v(v13) + 16384*v(v14)
+ + 32768*v(v15) + 65536*v(v16) + 131072*v(v17) + 262144*v(v18) + 524288*v(v19)
.control
set num_threads=1
save v(out) v(count) v(vdone) v(verr)
* Run until done rises (en then falls and the ring stops), then 200 ns more
* so the code's bits have settled when they are read.
stop when v(vdone) > 0.5
tran 10n 100m 0 200n uic
delete all
let t2 = time[length(time) - 1] + 200e-9
set t2s = "$&t2"
stop when time > $t2s
resume
delete all
* OUT rising edges so far; the last one is the end of the count and the one
* two before it its start.
let ab = v(out) gt 0.9
let n = length(ab)
let up = (ab[1,n-1] - ab[0,n-2]) gt 0.5
let nrise = floor(mean(up) * (n - 1) + 0.5)
let ka = nrise - 2
meas tran ta when v(out)=0.9 rise=$&ka
meas tran tb when v(out)=0.9 rise=$&nrise
let tend = time[length(time) - 1] - 10e-9
meas tran cnt find v(count) at=tend
meas tran errv find v(verr) at=tend
let ncount = floor(cnt + 0.5)
let ref = 4e6 * (tb - ta)
let code_err_lsb = ncount - ref
let err_flag = floor(errv + 0.5)
echo "count = $&ncount"
echo "ref_periods_count = $&ref"
echo "code_err_lsb = $&code_err_lsb"
echo "err = $&err_flag"
.endc
.end
