* rendered by blocks/vi_converter/build.py from the records in blocks/vi_converter/design.py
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
