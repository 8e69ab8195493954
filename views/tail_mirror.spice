* rendered by blocks/vi_converter/build.py from the records in blocks/vi_converter/design.py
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
