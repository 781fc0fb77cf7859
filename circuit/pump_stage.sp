* precharge half of one pump stage

.subckt pump_stage in out a b ea eb ref vss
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

* path b
xprecharge_b b gb in wb sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xwell_to_node_b wb ebp b wb sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwell_to_input_b wb gb in wb sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow_b wb b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xbalance_b ebp wb sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xpull_up_b gb ebp b wb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull_down_b gb ebp ref ref sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* level shifter b
xcouple_low_b eb_mid eb sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcouple_high_b ebp eb_mid sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xhold_p_b ebp ebpb in in sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_n_b ebp ebpb ref ref sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_p_b ebpb ebp in in sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_n_b ebpb ebp ref ref sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up diode
* a diode-connected pfet in its own well at out: with the kit's p+/n-well diode here the
* time step of a whole-pump start-up collapsed to picoseconds
xstart out out in out sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pump_stage
