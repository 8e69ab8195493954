* the core and output mirror of the converter, with a decoy cell whose local nets are
* named as the converter's are
.subckt output_mirror VDD G1 D1 G2 IOUT
xdummy0 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp6_0 G2 G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp7_0 IOUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp4_0 D1 G1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp4_1 D1 G1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp5_0 IOUT G1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp5_1 IOUT G1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp3_0 G1 G1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp5_2 IOUT G1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp5_3 IOUT G1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp4_2 D1 G1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp4_3 D1 G1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp7_1 IOUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp6_1 G2 G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xdummy1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
.ends output_mirror

.subckt output VDD GATE DIODE MIRROR OUT
xrow VDD GATE DIODE MIRROR OUT output_mirror
.ends output

.subckt core VSS GATE BIAS DRAIN1 DRAIN2
xdummy0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=3.5
xn1_0 DRAIN1 BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=3.5 ad=0.695 as=0.695 pd=3.78 ps=3.78
xn2_0 DRAIN2 GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=3.5 ad=0.695 as=0.695 pd=3.78 ps=3.78
xn2_1 DRAIN2 GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=3.5 ad=0.695 as=0.695 pd=3.78 ps=3.78
xn1_1 DRAIN1 BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=3.5
+ ad=0.695 as=0.695 pd=3.78 ps=3.78
xdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=3.5
.ends core

.subckt decoy VDD VSS
xp4_0 D1 G1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xn2_0 G2 VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends decoy

.subckt miller G1 Z
x1 G1 Z sky130_fd_pr__cap_mim_m3_1 w=19.1 l=19.1
.ends miller

.subckt vi_converter VDD VSS VIN IBIAS IOUT
xoutput VDD G1 D1 G2 IOUT output
xcore VSS VIN VBIAS D1 G2 core
xmiller G1 Z miller
xdecoy VDD VSS decoy
.ends vi_converter
