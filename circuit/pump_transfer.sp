* transfer pair of one stage

.subckt pump_transfer a b out vss
* junctions: each diffusion reaches 0.29 um past the gate, and a or b takes the inner one of two fingers
* 16/0.5: 2.3 kohm at |vgs| 1.42 V, ss -40 C (switch table), 10 ns on 4.4 pF within a 23 ns phase
xpass_a a b out wella sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpass_b b a out wellb sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* well selectors
* Each switch has its own well at the higher of its pump node and out, because out falls under the
* pump nodes at start-up and while the load empties it after EN falls.
xwell_a_out wella a out wella sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwell_a_node wella out a wella sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwell_b_out wellb b out wellb sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwell_b_node wellb out b wellb sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump_transfer
