* pump_driver: plate edges, enable window and supply of one driver fed by the clock generator

.param enable_on=20n
.include clock_bench.sp

* plate load, bottom-plate parasitic estimated
xcap node load pump_cap
cbottom load 0 75f

.include driver_window.sp

* plate edges and delay from q1, at the cycle after 200 ns
.meas tran plate_fall trig v(plate) val={0.9*vdd} td=200n fall=1 targ v(plate) val={0.1*vdd} td=200n fall=1
.meas tran plate_rise trig v(plate) val={0.1*vdd} td=200n rise=1 targ v(plate) val={0.9*vdd} td=200n rise=1
.meas tran delay_fall trig v(q1) val={vdd/2} td=200n fall=1 targ v(plate) val={vdd/2} td=200n fall=1
.meas tran delay_rise trig v(q1) val={vdd/2} td=200n rise=1 targ v(plate) val={vdd/2} td=200n rise=1
.meas tran plate_fall_ns param='plate_fall*1e9'
.meas tran plate_rise_ns param='plate_rise*1e9'
.meas tran delay_fall_ns param='delay_fall*1e9'
.meas tran delay_rise_ns param='delay_rise*1e9'
.meas tran delay_ns param='max(delay_fall_ns, delay_rise_ns)'

* supply over two cycles, less the charge that the plate load and the enable load take on their rising
* edges. Each window runs from the load at rest low to at rest high, as the find lines show.
.meas tran supply_a avg i(vdriver) from=200n to=300n
.meas tran plate_low find v(plate) at=234n
.meas tran plate_high find v(plate) at=261n
.meas tran plate_charge integ i(vplate) from=234n to=261n
.meas tran enable_low find v(e) at=212n
.meas tran enable_high find v(e) at=234.5n
.meas tran enable_charge integ i(venable_load) from=212n to=234.5n
.meas tran driver_uw param='supply_a*vdd*1e6'
.meas tran plate_load_uw param='plate_charge*vdd*20e6*1e6'
.meas tran enable_load_uw param='enable_charge*vdd*20e6*1e6'
.meas tran driver_own_uw param='driver_uw-plate_load_uw-enable_load_uw'
.end
