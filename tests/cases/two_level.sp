* a two-level netlist for the flattener

.subckt leaf d g s
+ vss
xswitch d g s s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 $ inline comment
xpull g s vss vss sky130_fd_pr__nfet_g5v0d10v5
+ w=2 l=0.5
xwell vss s sky130_fd_pr__model__parasitic__diode_pd2nw area=10 perim=14
cwire g vss 5f
.ends leaf

.subckt top in out vss
xfirst in mid out vss leaf
xsecond mid in 0 vss leaf
xcap out mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends top
