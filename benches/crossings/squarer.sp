Korro squarer bench: korro_squarer's input trip levels, hysteresis, supply current and OUT's edges
.include $ROOT/cells/korro_squarer.spice
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vlog vlog 0 {vddd}
ven en0 0 pulse(0 {vddd} 1u 1n 1n 1 2)
ren en0 en 1k
vin in0 0 pwl(0 0 10u 0 110u {vdd} 210u 0)
rin in0 in 10k
xsq in out en vdd vdds 0 korro_squarer
xli 0 out vlog 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xlp vlog out 0 vlog sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
.control
set num_threads=1
save v(in) v(out) v(vdd) i(vdds)
tran 10n 215u 0 20n uic
let vh = 0.5 * v(vdd)[0]
meas tran tu when v(out)=vh cross=1 td=10u
meas tran td when v(out)=vh cross=2 td=10u
meas tran trip_up_v find v(in) at=tu
meas tran trip_dn_v find v(in) at=td
meas tran iql avg i(vdds) from=2u to=10u
meas tran iram avg i(vdds) from=10u to=210u
let hyst_mv = (trip_up_v - trip_dn_v) * 1e3
let iq_na = -iql * 1e9
let iramp_na = -iram * 1e9
echo "trip_up_v = $&trip_up_v"
echo "trip_dn_v = $&trip_dn_v"
echo "hyst_mv = $&hyst_mv"
echo "iq_na = $&iq_na"
echo "iramp_na = $&iramp_na"
* OUT's edges into the inverter load, 10 to 90 % of VDD
let v10 = 0.1 * v(vdd)[0]
let v90 = 0.9 * v(vdd)[0]
meas tran trr trig v(out) val=v10 rise=1 td=10u targ v(out) val=v90 rise=1 td=10u
meas tran tff trig v(out) val=v90 fall=1 td=10u targ v(out) val=v10 fall=1 td=10u
let out_rise_ns = trr * 1e9
let out_fall_ns = tff * 1e9
echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
.endc
.end
