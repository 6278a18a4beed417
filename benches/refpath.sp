Korro reference-path bench: korro_ctrl counts an ideal 50 us ring against the 4 MHz reference
.param vth_l = {vddd/2}
vlog vlog 0 {vddd}
vclk clk0 0 pulse(0 {vddd} 0 1n 1n 124n 250n)
rclk clk0 clka 1k
cclk clka 0 10f
vrst rst0 0 pwl(0 0 1.1u 0 1.101u {vddd})
rrst rst0 rsta 1k
vst st0 0 pwl(0 0 2.1u 0 2.101u {vddd} 4.1u {vddd} 4.101u 0)
rst st0 sta 1k
vrg rg0 0 pulse(0 {vddd} 5.0371u 1n 1n 24.999u 50u)
rrg rg0 rga 1k
crg rga 0 10f
abl [clka rsta sta rga] [clk rst_n start ring] adcl
.model adcl adc_bridge in_low={vth_l} in_high={vth_l} rise_delay=1p fall_delay=1p
atie [hi0 lo0] [hi lo] adcl
vhi hi0 0 {vddd}
vlo lo0 0 0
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
aread [c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done err]
+     [v19 v18 v17 v16 v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 vdone verr] dacr
.model dacr dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
bcount count 0 v = v(v0) + 2*v(v1) + 4*v(v2) + 8*v(v3) + 16*v(v4)
+ + 32*v(v5) + 64*v(v6) + 128*v(v7) + 256*v(v8) + 512*v(v9)
+ + 1024*v(v10) + 2048*v(v11) + 4096*v(v12) + 8192*v(v13) + 16384*v(v14)
+ + 32768*v(v15) + 65536*v(v16) + 131072*v(v17) + 262144*v(v18) + 524288*v(v19)
.control
set num_threads=1
save v(count) v(vdone) v(verr)
stop when v(vdone) > 0.5
tran 10n 2m 0 50n
delete all
let tend = time[length(time) - 1]
meas tran cnt find v(count) at=tend
meas tran errv find v(verr) at=tend
let ref_count = floor(cnt + 0.5)
let ref_err = floor(errv + 0.5)
echo "ref_count = $&ref_count"
echo "ref_err = $&ref_err"
.endc
.end
