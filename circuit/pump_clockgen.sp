* two-phase non-overlap clock generator of the pump

.subckt pump_clockgen clk en q1 q2 vdd vss
* ad = as = 0.29 w and pd = ps = 2 (w + 0.29), from the kit's 0.29 um of diffusion beside the gate

* clock input
xinputn clockbar clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinputp clockbar clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclockn clock clockbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclockp clock clockbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase 1 from nand(clock, en, q2)
xnand1c nand1 clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand1e nand1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand1f nand1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand1cn nand1 clock stack1a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnand1en stack1a en stack1b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnand1fn stack1b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* phase 1 delay, falling edge only
xramp1n ramp1 nand1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp1p ramp1 nand1 limit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/2.5: 1.08 ns at tt, 1.81 ns at slow, 0.78 ns at fast (starved table), most of the gap
xlimit1 limit1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* squaring inverter, each side a short switch at the rail and a 1.05 um limiter at the output
* A single long gate dumped its channel charge onto square1 at the fast ramp fall and pulled it
* 0.58 V under ground. The short switches hand little charge over, and the limiters still keep the
* slow ramp's crowbar current small.
xsquare1n nfoot1 ramp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare1nl square1 vdd nfoot1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.05 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare1p pfoot1 ramp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare1pl square1 vss pfoot1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.05 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.84/1.2 gate in place of the long squaring gates as the ramp load, which keeps the delay
xhold1 vss ramp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive1n drive1 square1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive1p drive1 square1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84/1.68 inverter strength: fan-out 9 into about 28 fF of driver inputs, nand and route, 0.14 ns at tt
* (fan-out table), with each pfet of the nor stack twice as wide
xout1n q1 drive1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout1p q1 drive1 outmid1 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xout1pe outmid1 enbar vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xout1ne q1 enbar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase 2 from nand(clockbar, en, q1)
xnand2c nand2 clockbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand2e nand2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand2f nand2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand2cn nand2 clockbar stack2a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnand2en stack2a en stack2b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnand2fn stack2b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* phase 2 delay, alike
xramp2n ramp2 nand2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp2p ramp2 nand2 limit2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlimit2 limit2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare2n nfoot2 ramp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare2nl square2 vdd nfoot2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.05 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare2p pfoot2 ramp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare2pl square2 vss pfoot2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.05 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2 vss ramp2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive2n drive2 square2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive2p drive2 square2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout2n q2 drive2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout2p q2 drive2 outmid2 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xout2pe outmid2 enbar vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xout2ne q2 enbar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* both phases parked low while en is low
* Every precharge window then opens and both transfer switches of each stage conduct back from its
* output, so the chain collapses towards VDD through gates referred to its own nodes.
xenbarn enbar en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbarp enbar en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pump_clockgen
