* rendered by blocks/vi_converter/build.py from the records in blocks/vi_converter/design.py
* mirror N3:N4 = 1:1 fingers
.subckt load_mirror VSS M X
xdummy0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xn3_0 M M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xn4_0 X M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends load_mirror
