* pump_clockgen: non-overlap gap, parking and supply, with its six drivers

.param enable_on=100n
.include clock_bench.sp

* sixth driver, on q1
xdriver1a q1 plate1a enable1a vdd 0 pump_driver
xcap1a node1a plate1a pump_cap
cnode1a node1a 0 1n
cbottom1a plate1a 0 75f
cenable1a enable1a 0 150f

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
