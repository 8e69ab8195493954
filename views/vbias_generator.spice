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
