* rendered by blocks/vi_converter/build.py from the records in blocks/vi_converter/design.py
.subckt bypass VBIAS VSS
x1 VBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=5
.ends bypass
