* pump_clockgen: non-overlap gap, parking and supply, with its six drivers

vsupply vdd 0 {vdd}
vgenerator vdd supply 0
vclock clock 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclock clock clk 1k
venable enable 0 pwl(0 0 100n 0 101n {vdd})
renable enable en 1k
xgenerator clk en q1 q2 supply 0 pump_clockgen

* route from the generator to the six drivers, estimated
croute1 q1 0 10f
croute2 q2 0 10f

* each pump node held by 1 nF, the stiffest node a plate can see
xdriver1a q1 plate1a enable1a vdd 0 pump_driver
xcap1a node1a plate1a pump_cap
cnode1a node1a 0 1n
cbottom1a plate1a 0 75f
cenable1a enable1a 0 150f
xdriver1b q1 plate1b enable1b vdd 0 pump_driver
xcap1b node1b plate1b pump_cap
cnode1b node1b 0 1n
cbottom1b plate1b 0 75f
cenable1b enable1b 0 150f
xdriver1c q1 plate1c enable1c vdd 0 pump_driver
xcap1c node1c plate1c pump_cap
cnode1c node1c 0 1n
cbottom1c plate1c 0 75f
cenable1c enable1c 0 150f
xdriver2a q2 plate2a enable2a vdd 0 pump_driver
xcap2a node2a plate2a pump_cap
cnode2a node2a 0 1n
cbottom2a plate2a 0 75f
cenable2a enable2a 0 150f
xdriver2b q2 plate2b enable2b vdd 0 pump_driver
xcap2b node2b plate2b pump_cap
cnode2b node2b 0 1n
cbottom2b plate2b 0 75f
cenable2b enable2b 0 150f
xdriver2c q2 plate2c enable2c vdd 0 pump_driver
xcap2c node2c plate2c pump_cap
cnode2c node2c 0 1n
cbottom2c plate2c 0 75f
cenable2c enable2c 0 150f

.ic v(node1a)=0 v(node1b)=0 v(node1c)=0 v(node2a)=0 v(node2b)=0 v(node2c)=0
.save v(q1) v(q2) v(plate1a) v(plate2a) i(vgenerator)
.tran 0.1n 400n uic

* parked while en is low
.meas tran parked_q1 min v(q1) from=40n to=100n
.meas tran parked_q2 min v(q2) from=40n to=100n
.meas tran parked_min_v param='min(parked_q1, parked_q2)'

* both-high gap at the rising and the falling clock edge
.meas tran gap_rise trig v(q2) val={vdd/2} td=300n rise=1 targ v(q1) val={vdd/2} td=300n fall=1
.meas tran gap_fall trig v(q1) val={vdd/2} td=300n rise=1 targ v(q2) val={vdd/2} td=300n fall=1
.meas tran gap_rise_ns param='gap_rise*1e9'
.meas tran gap_fall_ns param='gap_fall*1e9'
.meas tran plate_gap_rise trig v(plate2a) val={vdd/2} td=300n rise=1 targ v(plate1a) val={vdd/2} td=300n fall=1
.meas tran plate_gap_fall trig v(plate1a) val={vdd/2} td=300n rise=1 targ v(plate2a) val={vdd/2} td=300n fall=1
.meas tran plate_gap_rise_ns param='plate_gap_rise*1e9'
.meas tran plate_gap_fall_ns param='plate_gap_fall*1e9'

* supply with the clock running, and idle with en low and the clock still running
.meas tran supply_a avg i(vgenerator) from=300n to=400n
.meas tran idle_a avg i(vgenerator) from=50n to=100n
.meas tran clockgen_uw param='supply_a*vdd*1e6'
.meas tran idle_uw param='idle_a*vdd*1e6'
.end
