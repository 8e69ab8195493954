* rendered by blocks/vi_converter/build.py from the records in blocks/vi_converter/design.py
.subckt tail_stack VSS VBIAS TAILBIAS STACK
xdummy0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5
xn8_0 STACK STACK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5
xn7_0 TAILBIAS VBIAS STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5
xn8_1 STACK STACK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5
xdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5
.ends tail_stack
