* rendered by blocks/vi_converter/build.py from the records in blocks/vi_converter/design.py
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
