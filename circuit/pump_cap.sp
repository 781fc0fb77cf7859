* pump capacitor of stages 1 and 2

.subckt pump_cap top bottom
* 5.0 pF: 2 fF/um2 over (w + 0.15 um)(l + 0.15 um)
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
.ends pump_cap
