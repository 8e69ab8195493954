* rendered by blocks/vi_converter/build.py from the records in blocks/vi_converter/design.py
.subckt driver VSS X G1
xdummy0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xn5_0 G1 X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xn5_1 G1 X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
.ends driver
