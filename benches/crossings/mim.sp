Korro MIM bench: C_VDDS of the header's eighteen MIM capacitors at the corner's passive set
vs a 0 dc 0 ac 1
xc1 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc13 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc15 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc17 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc18 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.control
set num_threads=1
ac lin 1 1meg 1meg
let cvdds_pf = abs(imag(i(vs))) / (2 * pi * 1e6) * 1e12
echo "cvdds_pf = $&cvdds_pf"
.endc
.end
