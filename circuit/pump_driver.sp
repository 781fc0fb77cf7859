* bottom-plate driver of one pump path, with its precharge enable

.subckt pump_driver q run plate e vdd vss
* ad = as = 0.29 w and pd = ps = 2 (w + 0.29), from the kit's 0.29 um of diffusion beside the gate

* starved delay from nand(q, run), so the plate is parked low while run is low
xdelayn ramp q nrun vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelayrn nrun run nstack vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 0.42/5: 2.04 ns at tt and 2.52 ns at slow with this load (starved table), and a longer one adds no delay
xlimitn nstack vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelayp ramp q pstack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelayrp ramp run pstack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/1.5: 1.44 ns at tt, 2.38 ns at slow (starved table), so the plate falls about as late as it rises
xlimitp pstack vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.2/1.1 gate as the delay capacitor, the load of that table row
xhold vss ramp vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1.1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 0.42/1.1 both, long so that the slow ramp draws little through them
xsquaren late ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquarep late ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* late again, a few hundred ps on, so the output is left floating only for that long
xlatebarn latebar late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatebarp latebar late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatern later latebar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlaterp later latebar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output pfet gate from nand(late, later)
* 0.6: turns the output pfet off in about 0.2 ns, 7.7 kohm um into 18 fF at tt (switch table)
xpgateq pgate later vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpgatel pgate late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgateqn pgate later pmiddle vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpgateln pmiddle late vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* output nfet gate from nor(late, later)
xngateq nmiddle later vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xngatel ngate late nmiddle vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* 0.6: turns the output nfet off in well under 0.1 ns, 2.8 kohm um into 6 fF at tt (switch table)
xngateqn ngate later vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xngateln ngate late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
* 14/0.15: 546 ohm edge and 304 ohm triode resistance at slow, 6.1 ns 10-90 % into 5.1 pF (switch table)
xoutp plate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
* 3.5/0.15: 504 ohm edge and 222 ohm triode resistance at slow, 5.6 ns 10-90 % into 5.1 pF (switch table)
xoutn plate ngate vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* enable from nor(q, plate) and a buffer, held low while run is low
xsenseq sense q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsensep sense plate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadq sense q emiddle vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/3 against the 2 um plate nfet: trips at 0.40 V (22 %) at tt, 0.20 V at slow, 0.44 V at fast (trip table)
* The long pfet sits at the rail, away from sense. In the whole pump the plate falls in about 0.5 ns,
* and half of this channel charge pulled sense 0.48 V under ground when the pfet drove it directly.
xloadp emiddle plate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2.5/1.2 gate, about 25 fF, takes that charge at each plate edge and holds emiddle inside the rails
xstackhold vss emiddle vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1.2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* The run gate sits in the buffer, a nand of sense and run, to keep load off sense, which sets the
* window margins. The run nfet is at the rail and three times wider, so it adds little delay.
xbuffern sensebar sense bufferfoot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufferrn bufferfoot run vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xbufferp sensebar sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbufferrp sensebar run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.9/1.8: 0.6 ns fall and 0.9 ns rise into 150 fF at tt (switch table)
xenablen e sensebar vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xenablep e sensebar vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
.ends pump_driver
