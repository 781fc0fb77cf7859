* pump_clockgen: non-overlap gap, parking and supply, with its six drivers

.param enable_on=100n
.include clock_bench.sp

* sixth driver, on q1
xdriver1a q1 vdd plate1a enable1a vdd 0 pump_driver
xcap1a node1a plate1a pump_cap
cnode1a node1a 0 1n
cbottom1a plate1a 0 75f
cenable1a enable1a 0 150f

.ic v(node1a)=0 v(node1b)=0 v(node1c)=0 v(node2a)=0 v(node2b)=0 v(node2c)=0
.save v(q1) v(q2) v(plate1a) v(plate2a) i(vgenerator)
.save v(generator_supply) v(xgenerator.clockbar) v(xgenerator.clock) v(xgenerator.nand1) v(xgenerator.stack1a) v(xgenerator.stack1b) v(xgenerator.ramp1) v(xgenerator.limit1) v(xgenerator.nfoot1) v(xgenerator.pfoot1) v(xgenerator.square1)
.save v(xgenerator.enbar) v(xgenerator.outmid1) v(xgenerator.outmid2) v(xgenerator.drive1) v(xgenerator.nand2) v(xgenerator.stack2a) v(xgenerator.stack2b) v(xgenerator.ramp2) v(xgenerator.limit2) v(xgenerator.nfoot2) v(xgenerator.pfoot2) v(xgenerator.square2) v(xgenerator.drive2)
.tran 0.1n 400n uic

* parked while en is low
.meas tran parked_q1 max v(q1) from=40n to=100n
.meas tran parked_q2 max v(q2) from=40n to=100n
.meas tran parked_max_v param='max(parked_q1, parked_q2)'

* both-high gap at the rising and the falling clock edge
.meas tran gap_rise trig v(q2) val={vdd/2} td=300n rise=1 targ v(q1) val={vdd/2} td=300n fall=1
.meas tran gap_fall trig v(q1) val={vdd/2} td=300n rise=1 targ v(q2) val={vdd/2} td=300n fall=1
.meas tran gap_rise_ns param='gap_rise*1e9'
.meas tran gap_fall_ns param='gap_fall*1e9'
.meas tran gap_min_ns param='min(gap_rise_ns, gap_fall_ns)'
.meas tran plate_gap_rise trig v(plate2a) val={vdd/2} td=300n rise=1 targ v(plate1a) val={vdd/2} td=300n fall=1
.meas tran plate_gap_fall trig v(plate1a) val={vdd/2} td=300n rise=1 targ v(plate2a) val={vdd/2} td=300n fall=1
.meas tran plate_gap_rise_ns param='plate_gap_rise*1e9'
.meas tran plate_gap_fall_ns param='plate_gap_fall*1e9'

* supply with the clock running, and idle with en low and the clock still running
.meas tran supply_a avg i(vgenerator) from=300n to=400n
.meas tran idle_a avg i(vgenerator) from=50n to=100n
.meas tran clockgen_uw param='supply_a*vdd*1e6'
.meas tran idle_uw param='idle_a*vdd*1e6'

* largest forward bias of any clock generator junction over the last two cycles
* nmos junctions sit on vss and pmos junctions on the generator's own supply
.meas tran under_clockbar min v(xgenerator.clockbar) from=300n to=400n
.meas tran under_clock min v(xgenerator.clock) from=300n to=400n
.meas tran under_nand1 min v(xgenerator.nand1) from=300n to=400n
.meas tran under_ramp1 min v(xgenerator.ramp1) from=300n to=400n
.meas tran under_square1 min v(xgenerator.square1) from=300n to=400n
.meas tran under_drive1 min v(xgenerator.drive1) from=300n to=400n
.meas tran under_nand2 min v(xgenerator.nand2) from=300n to=400n
.meas tran under_ramp2 min v(xgenerator.ramp2) from=300n to=400n
.meas tran under_square2 min v(xgenerator.square2) from=300n to=400n
.meas tran under_drive2 min v(xgenerator.drive2) from=300n to=400n
.meas tran under_stack1a min v(xgenerator.stack1a) from=300n to=400n
.meas tran under_stack1b min v(xgenerator.stack1b) from=300n to=400n
.meas tran under_nfoot1 min v(xgenerator.nfoot1) from=300n to=400n
.meas tran under_stack2a min v(xgenerator.stack2a) from=300n to=400n
.meas tran under_stack2b min v(xgenerator.stack2b) from=300n to=400n
.meas tran under_nfoot2 min v(xgenerator.nfoot2) from=300n to=400n
.meas tran under_q1 min v(q1) from=300n to=400n
.meas tran under_enbar min v(xgenerator.enbar) from=300n to=400n
.meas tran under_q2 min v(q2) from=300n to=400n
.meas tran over_clockbar max par('v(xgenerator.clockbar)-v(generator_supply)') from=300n to=400n
.meas tran over_clock max par('v(xgenerator.clock)-v(generator_supply)') from=300n to=400n
.meas tran over_nand1 max par('v(xgenerator.nand1)-v(generator_supply)') from=300n to=400n
.meas tran over_ramp1 max par('v(xgenerator.ramp1)-v(generator_supply)') from=300n to=400n
.meas tran over_square1 max par('v(xgenerator.square1)-v(generator_supply)') from=300n to=400n
.meas tran over_drive1 max par('v(xgenerator.drive1)-v(generator_supply)') from=300n to=400n
.meas tran over_nand2 max par('v(xgenerator.nand2)-v(generator_supply)') from=300n to=400n
.meas tran over_ramp2 max par('v(xgenerator.ramp2)-v(generator_supply)') from=300n to=400n
.meas tran over_square2 max par('v(xgenerator.square2)-v(generator_supply)') from=300n to=400n
.meas tran over_drive2 max par('v(xgenerator.drive2)-v(generator_supply)') from=300n to=400n
.meas tran over_limit1 max par('v(xgenerator.limit1)-v(generator_supply)') from=300n to=400n
.meas tran over_pfoot1 max par('v(xgenerator.pfoot1)-v(generator_supply)') from=300n to=400n
.meas tran over_limit2 max par('v(xgenerator.limit2)-v(generator_supply)') from=300n to=400n
.meas tran over_pfoot2 max par('v(xgenerator.pfoot2)-v(generator_supply)') from=300n to=400n
.meas tran over_q1 max par('v(q1)-v(generator_supply)') from=300n to=400n
.meas tran over_enbar max par('v(xgenerator.enbar)-v(generator_supply)') from=300n to=400n
.meas tran over_outmid1 max par('v(xgenerator.outmid1)-v(generator_supply)') from=300n to=400n
.meas tran over_outmid2 max par('v(xgenerator.outmid2)-v(generator_supply)') from=300n to=400n
.meas tran over_q2 max par('v(q2)-v(generator_supply)') from=300n to=400n
.meas tran forward_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(-under_clockbar, -under_clock), -under_nand1), -under_ramp1), -under_square1), -under_drive1), -under_nand2), -under_ramp2), -under_square2), -under_drive2), -under_stack1a), -under_stack1b), -under_nfoot1), -under_stack2a), -under_stack2b), -under_nfoot2), -under_q1), -under_q2), over_clockbar), over_clock), over_nand1), over_ramp1), over_square1), over_drive1), over_nand2), over_ramp2), over_square2), over_drive2), over_limit1), over_pfoot1), over_limit2), over_pfoot2), over_q1), over_q2), -under_enbar), over_enbar), over_outmid1), over_outmid2)'
.end
