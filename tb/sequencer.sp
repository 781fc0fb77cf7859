* pump_sequencer: release times, stop, restart, idle supply and junctions

vsupply vdd 0 pwl(0 0 10n {vdd})
vsequencer vdd sequencer_supply 0
venable enable 0 pwl(0 0 10n {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd})
renable enable en 1k
xsequencer en run1 run2 run3 hold1 hold2 hold3 sequencer_supply 0 pump_sequencer

* drivers, a pump stage and wiring on each output
crun1 run1 0 50f
crun2 run2 0 50f
crun3 run3 0 50f
chold1 hold1 0 50f
chold2 hold2 0 50f
chold3 hold3 0 50f

.save v(vdd) i(vsequencer) v(en) v(xsequencer.enbar) v(xsequencer.timer1) v(xsequencer.pmiddle1) v(xsequencer.nmiddle1) v(xsequencer.waiting1) v(xsequencer.runmid1) v(hold1) v(run1) v(xsequencer.timer2) v(xsequencer.pmiddle2) v(xsequencer.nmiddle2) v(xsequencer.waiting2) v(xsequencer.runmid2) v(hold2) v(run2) v(xsequencer.timer3) v(xsequencer.pmiddle3) v(xsequencer.nmiddle3) v(xsequencer.waiting3) v(xsequencer.runmid3) v(hold3) v(run3)
.tran 0.5n 6.5u uic

* no run during power-up
.meas tran powerup_run1 max v(run1) from=0 to=50n
.meas tran powerup_run2 max v(run2) from=0 to=50n
.meas tran powerup_run3 max v(run3) from=0 to=50n
.meas tran powerup_run_v param='max(max(powerup_run1, powerup_run2), powerup_run3)'

* release from power-up with en high
.meas tran run1 trig v(en) val={vdd/2} rise=1 targ v(run1) val={vdd/2} rise=1
.meas tran run2_gap trig v(run1) val={vdd/2} rise=1 targ v(run2) val={vdd/2} rise=1
.meas tran run3_gap trig v(run2) val={vdd/2} rise=1 targ v(run3) val={vdd/2} rise=1
.meas tran run1_ns param='run1*1e9'
.meas tran run2_gap_ns param='run2_gap*1e9'
.meas tran run3_gap_ns param='run3_gap*1e9'
.meas tran gap_min_ns param='min(run2_gap_ns, run3_gap_ns)'

* run edges, 10 to 90 %
.meas tran run1_edge trig v(run1) val={0.1*vdd} rise=1 targ v(run1) val={0.9*vdd} rise=1
.meas tran run2_edge trig v(run2) val={0.1*vdd} rise=1 targ v(run2) val={0.9*vdd} rise=1
.meas tran run3_edge trig v(run3) val={0.1*vdd} rise=1 targ v(run3) val={0.9*vdd} rise=1
.meas tran edge_ns param='max(max(run1_edge, run2_edge), run3_edge)*1e9'

* stop when en falls at 3 us
.meas tran stop1 trig v(en) val={vdd/2} fall=1 targ v(run1) val={vdd/2} fall=1
.meas tran stop2 trig v(en) val={vdd/2} fall=1 targ v(run2) val={vdd/2} fall=1
.meas tran stop3 trig v(en) val={vdd/2} fall=1 targ v(run3) val={vdd/2} fall=1
.meas tran stop_ns param='max(max(stop1, stop2), stop3)*1e9'

* restart when en rises again at 4 us
.meas tran restart_run1 trig v(en) val={vdd/2} rise=2 targ v(run1) val={vdd/2} rise=2
.meas tran restart_run2_gap trig v(run1) val={vdd/2} rise=2 targ v(run2) val={vdd/2} rise=2
.meas tran restart_run3_gap trig v(run2) val={vdd/2} rise=2 targ v(run3) val={vdd/2} rise=2
.meas tran restart_run1_ns param='restart_run1*1e9'
.meas tran restart_run2_gap_ns param='restart_run2_gap*1e9'
.meas tran restart_run3_gap_ns param='restart_run3_gap*1e9'

* settled supply, en high and en low
.meas tran idle_high_a avg i(vsequencer) from=2.5u to=2.9u
.meas tran idle_low_a avg i(vsequencer) from=3.5u to=3.9u
.meas tran idle_ua param='idle_high_a*1e6'
.meas tran idle_low_ua param='idle_low_a*1e6'

* largest forward bias of any junction over the whole run
* nmos junctions sit on vss and pmos junctions on the sequencer's own supply
.meas tran lowest min par('min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(v(en), v(xsequencer.enbar)), v(xsequencer.timer1)), v(xsequencer.pmiddle1)), v(xsequencer.nmiddle1)), v(xsequencer.waiting1)), v(xsequencer.runmid1)), v(hold1)), v(run1)), v(xsequencer.timer2)), v(xsequencer.pmiddle2)), v(xsequencer.nmiddle2)), v(xsequencer.waiting2)), v(xsequencer.runmid2)), v(hold2)), v(run2)), v(xsequencer.timer3)), v(xsequencer.pmiddle3)), v(xsequencer.nmiddle3)), v(xsequencer.waiting3)), v(xsequencer.runmid3)), v(hold3)), v(run3))')
.meas tran highest max par('max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(en), v(xsequencer.enbar)), v(xsequencer.timer1)), v(xsequencer.pmiddle1)), v(xsequencer.nmiddle1)), v(xsequencer.waiting1)), v(xsequencer.runmid1)), v(hold1)), v(run1)), v(xsequencer.timer2)), v(xsequencer.pmiddle2)), v(xsequencer.nmiddle2)), v(xsequencer.waiting2)), v(xsequencer.runmid2)), v(hold2)), v(run2)), v(xsequencer.timer3)), v(xsequencer.pmiddle3)), v(xsequencer.nmiddle3)), v(xsequencer.waiting3)), v(xsequencer.runmid3)), v(hold3)), v(run3)) - v(vdd)')
.meas tran forward_v param='max(-lowest, highest)'
.end
