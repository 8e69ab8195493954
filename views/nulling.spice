* rendered by blocks/vi_converter/build.py from the records in blocks/vi_converter/design.py
.subckt nulling VSS X Z VBIAS
xdummy0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=1
xnulling_0 Z VBIAS X VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=1
xdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=1
.ends nulling
