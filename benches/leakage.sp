Korro leakage bench: the currents on one cell's leak node Y, split by contributor
.include $ROOT/cells/korro_cell.spice
vsup vdds 0 {vdd}
vyf yf 0 {vdd-0.25}
vyj yj 0 {vdd-0.25}
xst 0 xs yf kx 0 vdds 0 vdds 0 korro_cell
xnx yf kx y2 0 0 vdds 0 vdds 0 korro_cell
* Junction copies: the top leak drain (four shared strips 0.29 x 7 um, each
* bounded by two gate edges: pd = 2.32 + 56), the bypass and the pull-up drain
* (one outer strip 0.29 x 0.42 um: pd = 2 x 0.42 + 0.58).
xjn1 yj 0 yj 0 sky130_fd_pr__nfet_01v8_lvt w=56 nf=8 l=0.15 ad=8.12 as=8.12 pd=58.32 ps=58.32
xjnb yj 0 yj 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjp2 yj vdds yj vdds sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.control
set num_threads=1
foreach tc 0 20 60 70
  option temp=$tc
  save i(vyf) i(vyj) @m.xst.xmnl1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xst.xmnl1.msky130_fd_pr__nfet_01v8_lvt[ibd]
  save @m.xst.xmnl1.msky130_fd_pr__nfet_01v8_lvt[isub] @m.xst.xmp2b.msky130_fd_pr__pfet_01v8_hvt[id] @m.xst.xmp2b.msky130_fd_pr__pfet_01v8_hvt[ibd]
  save @m.xst.xmp2b.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xst.xmk1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xst.xmk1.msky130_fd_pr__nfet_01v8_lvt[ibd]
  save @m.xst.xmk1.msky130_fd_pr__nfet_01v8_lvt[isub] @m.xst.xmnb.msky130_fd_pr__nfet_01v8[id] @m.xst.xmnb.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xst.xmnb.msky130_fd_pr__nfet_01v8[isub] @m.xnx.xmp1a.msky130_fd_pr__pfet_01v8_lvt[igs] @m.xnx.xmp1a.msky130_fd_pr__pfet_01v8_lvt[igd]
  save @m.xnx.xmp1a.msky130_fd_pr__pfet_01v8_lvt[igb] @m.xnx.xmp1b.msky130_fd_pr__pfet_01v8_lvt[igs] @m.xnx.xmp1b.msky130_fd_pr__pfet_01v8_lvt[igd]
  save @m.xnx.xmp1b.msky130_fd_pr__pfet_01v8_lvt[igb] @m.xnx.xmn1a.msky130_fd_pr__nfet_01v8[igs] @m.xnx.xmn1a.msky130_fd_pr__nfet_01v8[igd]
  save @m.xnx.xmn1a.msky130_fd_pr__nfet_01v8[igb] @m.xnx.xmn1b.msky130_fd_pr__nfet_01v8[igs] @m.xnx.xmn1b.msky130_fd_pr__nfet_01v8[igd]
  save @m.xnx.xmn1b.msky130_fd_pr__nfet_01v8[igb] @m.xjn1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xjnb.msky130_fd_pr__nfet_01v8[ibd]
  save @m.xjp2.msky130_fd_pr__pfet_01v8_hvt[ibd]
  tran 1 1000 0 20 uic
  let last = length(time) - 1
  let tot = -i(vyf)
  meas tran tot500 find tot at=500
  let drift = (tot[last] - tot500) / tot[last] * 100
  let stack = @m.xst.xmnl1.msky130_fd_pr__nfet_01v8_lvt[id][last]
  let pullup = -@m.xst.xmp2b.msky130_fd_pr__pfet_01v8_hvt[id][last]
  let keeper = @m.xst.xmk1.msky130_fd_pr__nfet_01v8_lvt[id][last]
  let bypass = @m.xst.xmnb.msky130_fd_pr__nfet_01v8[id][last]
  let gate = 0
  let gate = gate + @m.xnx.xmp1a.msky130_fd_pr__pfet_01v8_lvt[igs][last] + @m.xnx.xmp1a.msky130_fd_pr__pfet_01v8_lvt[igd][last] + @m.xnx.xmp1a.msky130_fd_pr__pfet_01v8_lvt[igb][last]
  let gate = gate + @m.xnx.xmp1b.msky130_fd_pr__pfet_01v8_lvt[igs][last] + @m.xnx.xmp1b.msky130_fd_pr__pfet_01v8_lvt[igd][last] + @m.xnx.xmp1b.msky130_fd_pr__pfet_01v8_lvt[igb][last]
  let gate = gate + @m.xnx.xmn1a.msky130_fd_pr__nfet_01v8[igs][last] + @m.xnx.xmn1a.msky130_fd_pr__nfet_01v8[igd][last] + @m.xnx.xmn1a.msky130_fd_pr__nfet_01v8[igb][last]
  let gate = gate + @m.xnx.xmn1b.msky130_fd_pr__nfet_01v8[igs][last] + @m.xnx.xmn1b.msky130_fd_pr__nfet_01v8[igd][last] + @m.xnx.xmn1b.msky130_fd_pr__nfet_01v8[igb][last]
  let jn = -@m.xst.xmnl1.msky130_fd_pr__nfet_01v8_lvt[ibd][last] + @m.xst.xmnl1.msky130_fd_pr__nfet_01v8_lvt[isub][last] - @m.xst.xmk1.msky130_fd_pr__nfet_01v8_lvt[ibd][last] + @m.xst.xmk1.msky130_fd_pr__nfet_01v8_lvt[isub][last] - @m.xst.xmnb.msky130_fd_pr__nfet_01v8[ibd][last] + @m.xst.xmnb.msky130_fd_pr__nfet_01v8[isub][last]
  let jp = @m.xst.xmp2b.msky130_fd_pr__pfet_01v8_hvt[ibd][last] - @m.xst.xmp2b.msky130_fd_pr__pfet_01v8_hvt[isub][last]
  let jn_full = -@m.xjn1.msky130_fd_pr__nfet_01v8_lvt[ibd][last] - @m.xjnb.msky130_fd_pr__nfet_01v8[ibd][last] + @m.xst.xmnl1.msky130_fd_pr__nfet_01v8_lvt[isub][last] - @m.xst.xmk1.msky130_fd_pr__nfet_01v8_lvt[ibd][last] + @m.xst.xmk1.msky130_fd_pr__nfet_01v8_lvt[isub][last] + @m.xst.xmnb.msky130_fd_pr__nfet_01v8[isub][last] + 0
  let jp_full = @m.xjp2.msky130_fd_pr__pfet_01v8_hvt[ibd][last] - @m.xst.xmp2b.msky130_fd_pr__pfet_01v8_hvt[isub][last]
  let resid = tot[last] - (stack + pullup + keeper + bypass + gate + jn + jp)
  let into = -(min(pullup, 0) + min(keeper, 0) + min(bypass, 0) + min(gate, 0) + min(jn_full, 0) + min(jp_full, 0))
  let ratio = stack / into
  let ratio_all = stack / (abs(pullup) + abs(keeper) + abs(bypass) + abs(gate) + abs(jn_full) + abs(jp_full))
  let qq = stack * 1e12
  echo "stack_pa_t$tc = $&qq"
  let qq = pullup * 1e12
  echo "pullup_pa_t$tc = $&qq"
  let qq = keeper * 1e12
  echo "keeper_pa_t$tc = $&qq"
  let qq = bypass * 1e12
  echo "bypass_pa_t$tc = $&qq"
  let qq = gate * 1e12
  echo "gate_pa_t$tc = $&qq"
  let qq = jn * 1e12
  echo "jn_pa_t$tc = $&qq"
  let qq = jp * 1e12
  echo "jp_pa_t$tc = $&qq"
  let qq = jn_full * 1e12
  echo "jn_full_pa_t$tc = $&qq"
  let qq = jp_full * 1e12
  echo "jp_full_pa_t$tc = $&qq"
  let qq = resid * 1e12
  echo "resid_pa_t$tc = $&qq"
  let tot_pa = tot[last] * 1e12
  echo "total_pa_t$tc = $&tot_pa"
  echo "drift_pct_t$tc = $&drift"
  echo "ratio_t$tc = $&ratio"
  echo "ratio_all_t$tc = $&ratio_all"
  destroy all
end
.endc
.end
