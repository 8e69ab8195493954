* rendered by blocks/vi_converter/build.py from the records in blocks/vi_converter/design.py
* mirror P8:P10 = 10:6 fingers
.subckt bias_mirror VDD BIAS VBIAS
xdummy0 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xp8_0 BIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xp8_1 BIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xp8_2 BIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xp8_3 BIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xp8_4 BIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xp10_0 VBIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xp10_1 VBIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xp10_2 VBIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xp10_3 VBIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xp10_4 VBIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xp10_5 VBIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xp8_5 BIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xp8_6 BIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xp8_7 BIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xp8_8 BIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xp8_9 BIAS BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
xdummy1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
.ends bias_mirror

.subckt vbias_diode VSS VBIAS
xdummy0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.9 l=20
xn6_0 VBIAS VBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.9 l=20
xdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.9 l=20
.ends vbias_diode

.subckt vbias_generator VDD VSS BIAS VBIAS
xbias VDD BIAS VBIAS bias_mirror
xdiode VSS VBIAS vbias_diode
.ends vbias_generator

* mirror P11:P9 = 3:6 fingers
.subckt tail_mirror VDD TAILBIAS TAIL
xdummy0 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xp9_0 TAIL TAILBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xp9_1 TAIL TAILBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xp11_0 TAILBIAS TAILBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xp9_2 TAIL TAILBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xp11_1 TAILBIAS TAILBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xp9_3 TAIL TAILBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xp11_2 TAILBIAS TAILBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xp9_4 TAIL TAILBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xp9_5 TAIL TAILBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xdummy1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
.ends tail_mirror

.subckt tail_stack VSS VBIAS TAILBIAS STACK
xdummy0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5
xn8_0 STACK STACK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5
xn7_0 TAILBIAS VBIAS STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5
xn8_1 STACK STACK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5
xdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5
.ends tail_stack

* pair P1:P2 = 4:4 fingers on tail TAIL
.subckt input_pair VDD TAIL VIN D1 M X
xdummy0 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=1
xp1_0 M VIN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=1
xp2_0 X D1 TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=1
xp2_1 X D1 TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=1
xp1_1 M VIN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=1
xdummy1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=1
xdummy2 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=1
xp2_2 X D1 TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=1
xp1_2 M VIN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=1
xp1_3 M VIN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=1
xp2_3 X D1 TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=1
xdummy3 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=1
.ends input_pair

* mirror N3:N4 = 1:1 fingers
.subckt load_mirror VSS M X
xdummy0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xn3_0 M M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xn4_0 X M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends load_mirror

.subckt driver VSS X G1
xdummy0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xn5_0 G1 X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xn5_1 G1 X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
.ends driver

.subckt nulling VSS X Z VBIAS
xdummy0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=1
xnulling_0 Z VBIAS X VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=1
xdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=1
.ends nulling

.subckt miller G1 Z
x1 G1 Z sky130_fd_pr__cap_mim_m3_1 w=19.1 l=19.1
.ends miller

* mirror P3:P4:P5 = 1:4:4 fingers
* mirror P6:P7 = 2:2 fingers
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

.subckt core VSS VIN VBIAS D1 G2
xdummy0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=3.5
xn1_0 D1 VBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=3.5
xn2_0 G2 VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=3.5
xn2_1 G2 VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=3.5
xn1_1 D1 VBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=3.5
xdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=3.5
.ends core

.subckt vi_converter VDD VSS VIN IBIAS IOUT
xgenerator VDD VSS IBIAS VBIAS vbias_generator
xtail_mirror VDD TAILBIAS TAIL tail_mirror
xtail_stack VSS VBIAS TAILBIAS STACK tail_stack
xpair VDD TAIL VIN D1 M X input_pair
xload VSS M X load_mirror
xdriver VSS X G1 driver
xnulling VSS X Z VBIAS nulling
xmiller G1 Z miller
xoutput VDD G1 D1 G2 IOUT output_mirror
xcore VSS VIN VBIAS D1 G2 core
.ends vi_converter
