* review case S1: gm(P4)/gN1 at ff_cold, VIN 1.35 V, VBIAS 2.45 V
* N1's drain is held at VIN, then P3 is fed with half of N1's current so that P4 carries it
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -30

vdd vdd 0 3.6
vbias gb 0 2.45
vn1 dn 0 1.35
xn1 dn gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5
ip3 g 0 40u
xp3_0 g g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp3_1 g g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
vp4 dp 0 1.35
xp4_0 dp g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp4_1 dp g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp4_2 dp g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5
xp4_3 dp g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5

.control
op
let half = @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[id] / 2
alter ip3 dc = $&half
op
let i1 = @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gn1 = @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let vdsat_n1 = @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let i4 = i(vp4)
let gm_p4 = @m.xp4_0.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xp4_1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xp4_2.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xp4_3.msky130_fd_pr__pfet_g5v0d10v5[gm]
let loop_ratio = gm_p4 / gn1
print i1 gn1 vdsat_n1 i4 gm_p4 loop_ratio
.endc
.end
