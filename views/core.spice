* rendered by blocks/vi_converter/build.py from the records in blocks/vi_converter/design.py
.subckt core VSS VIN VBIAS D1 G2
xdummy0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=3.5
xn1_0 D1 VBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=3.5
xn2_0 G2 VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=3.5
xn2_1 G2 VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=3.5
xn1_1 D1 VBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=3.5
xdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=3.5
.ends core
