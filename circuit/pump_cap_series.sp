* pump capacitor of stage 3

.subckt pump_cap_series top bottom
* two 10 pF in series, so neither sees more than about 3 V of the 3 VDD across the pair
* 10.0 pF each: 2 fF/um2 over (w + 0.15 um)(l + 0.15 um)
xupper top middle sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xlower middle bottom sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
.ends pump_cap_series
