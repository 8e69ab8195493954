* rendered by blocks/vi_converter/build.py from the records in blocks/vi_converter/design.py
.subckt miller G1 Z
x1 G1 Z sky130_fd_pr__cap_mim_m3_1 w=19.1 l=19.1
.ends miller
