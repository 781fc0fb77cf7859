* precharge half of one pump stage

.subckt pump_stage in out a b ea eb ref hold keep hv vss
* junctions: each diffusion reaches 0.29 um past the gate, so ad = 0.29 w and pd = 2 (w + 0.29)
* per diffusion, and a or b takes the inner diffusions of a multi-finger switch

* path a
* 36/0.5: at sf -40 C the one-step gate drive leaves it near threshold, and 28 um fell short
xprecharge_a a ga in wa sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
* 2/0.5: 18 kohm at |vgs| 1.42 V, ss -40 C (switch table)
xwell_to_node_a wa eap a wa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.5: its drain overlap couples the fall of ga into the well, so it is kept small
xwell_to_input_a wa ga in wa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.13 pF, top plate on the well: the plate edge reaches a in 0.2 to 0.4 ns, faster than the well
* switch can follow, so the well is carried along with its node. A larger one dragged the well
* under the substrate at start-up and stalled the stage testbench.
xfollow_a wa a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* 6 fF: the rise of eap lifts the well by about what the fall of ga then takes off it
xbalance_a eap wa sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
* 4/0.5: 9.1 kohm at |vgs| 1.42 V, ss -40 C (switch table)
xpull_up_a ga eap a wa sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/0.5: 3.1 kohm at |vgs| 1.42 V, ss -40 C (switch table)
xpull_down_a ga eap ref ref sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ties the pump node to in while the stage is held
* 2/0.5: after EN falls a parked pump node must follow in down before the bypass gate reaches VSS,
* and a 0.42/0.5 tie left the stage-3 node 5.4 V above that gate at fast, -40 C
xtie_a a bypass_gate in wa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* path b
xprecharge_b b gb in wb sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xwell_to_node_b wb ebp b wb sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwell_to_input_b wb gb in wb sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow_b wb b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xbalance_b ebp wb sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xpull_up_b gb ebp b wb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull_down_b gb ebp ref ref sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtie_b b bypass_gate in wb sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level shifter a
* two 0.4 pF in series, so neither sees more than half of the up to 4 V between ea and eap
* 0.4 pF each: 2 fF/um2 over (w + 0.15 um)(l + 0.15 um)
* at 0.2 pF the drawn wiring on eap (about 30 fF) left the coupled step too short to flip the latch
* at slow and fs
xcouple_low_a ea_mid ea sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcouple_high_a eap ea_mid sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* the hold inverter is weak, so the coupled edge sets eap from either state
xhold_p_a eap eapb in in sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_n_a eap eapb ref ref sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wider pfet puts the trip point low enough for a falling edge at one step of supply, ss -40 C
xsense_p_a eapb eap in in sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_n_a eapb eap ref ref sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* held closed while the stage is bypassed, so that its rails can move without an enable edge
xpin_low_a ref bypass_gate eap in sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpin_high_a eapb bypass_gate in in sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level shifter b
xcouple_low_b eb_mid eb sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcouple_high_b ebp eb_mid sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xhold_p_b ebp ebpb in in sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_n_b ebp ebpb ref ref sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_p_b ebpb ebp in in sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_n_b ebpb ebp ref ref sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpin_low_b ref bypass_gate ebp in sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpin_high_b ebpb bypass_gate in in sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bypass
* On while the stage is held, so that out follows in and every stage keeps ref <= in <= out at
* power-up and after EN falls.
* 16/0.5 each: with EN low the three bypasses carry the load from VDD with only VDD of gate drive,
* and at sf -40 C two 4/0.5 left the output 1.14 V under VDD at 20 uA
xbypass_a out bypass_gate in bypass_well sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.58 ps=27.74
xbypass_b out bypass_gate in bypass_well sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.58 ps=27.74
* the well at the higher of in and out, because out lags in while the bypass charges the output
xbypass_well_in bypass_well out in bypass_well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypass_well_out bypass_well in out bypass_well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass gate
* Two diodes hold the gate within about two thresholds of out while the chain is high after EN falls.
* 2/0.5 so that they still hold against the pull-down. In standby, with out at VDD, they draw a few uA
* at ff and 125 C only, where VDD exceeds their two thresholds.
xclamp_high clamp clamp out bypass_well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_low bypass_gate bypass_gate clamp bypass_well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keep is ref in stages 2 and 3, so the keeper is off once the chain has fallen to VDD
xkeeper bypass_gate keep out bypass_well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the cascode at hv keeps the pull-down's oxide within out - hv
* 0.84 wide, so that after EN falls the pull-down outruns the stage-3 keeper, whose gate lies two steps
* under out. At 0.42 the stage-3 gate stalled, n1 and n2 fell ahead of the output, and the stage-3 latch
* and bypass well were left above their rails.
xcascode bypass_gate hv pull vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull pull hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pump_stage
