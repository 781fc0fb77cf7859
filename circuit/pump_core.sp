* decant-pump core: stages, pump capacitors and transfer pairs

.subckt pump_core VDD VSS n1 n2 VOUT a1 b1 a2 b2 a3 b3 plate_a1 plate_b1 plate_a2 plate_b2 plate_a3 plate_b3
+ enable_a1 enable_b1 enable_a2 enable_b2 enable_a3 enable_b3 hold1 hold2 hold3
* pump capacitors
* stage 1 takes two 5 pF per path. Stage 2 precharges by sharing charge with the stage-1 node through
* a switch whose drive is that node less VDD, so at sf -40 C one 5 pF droops the switch into cut-off.
xcap_a1 a1 plate_a1 pump_cap
xcap_a1_second a1 plate_a1 pump_cap
xcap_b1 b1 plate_b1 pump_cap
xcap_b1_second b1 plate_b1 pump_cap
xcap_a2 a2 plate_a2 pump_cap
xcap_b2 b2 plate_b2 pump_cap
xcap_a3 a3 plate_a3 pump_cap_series
xcap_b3 b3 plate_b3 pump_cap_series

* stages, each gate drive referred to the node below its input
xstage1 VDD n1 a1 b1 enable_a1 enable_b1 VSS hold1 hold1 VDD VSS pump_stage
xstage2 n1 n2 a2 b2 enable_a2 enable_b2 VDD hold2 VDD VDD VSS pump_stage
xstage3 n2 VOUT a3 b3 enable_a3 enable_b3 n1 hold3 n1 n1 VSS pump_stage

* transfer pairs, the third is the output stage
xtransfer1 a1 b1 n1 VSS pump_transfer
xtransfer2 a2 b2 n2 VSS pump_transfer
xtransfer3 a3 b3 VOUT VSS pump_transfer
.ends pump_core
