* driver under test and its enable window against the plate, shared by the driver testbenches
* the including deck places the pump capacitors from node to load and the bottom-plate estimate

* driver under test, with its supply, plate load and enable load each through an ammeter
vdriver vdd driver_supply 0
xdut q1 driver_supply plate e driver_supply 0 pump_driver
vplate plate load 0
* pump node held by 1 nF, the stiffest node a plate can see
cnode node 0 1n
venable_load e enable_load 0
cenable enable_load 0 150f

.ic v(node)=0 v(node1b)=0 v(node1c)=0 v(node2a)=0 v(node2b)=0 v(node2c)=0
.save v(q1) v(plate) v(e) i(vdriver) i(vplate) i(venable_load)
.option reltol=1e-4
.tran 0.05n 300n uic

* enable window against the plate-low interval
.meas tran window_open trig v(plate) val={0.1*vdd} td=200n fall=1 targ v(e) val={vdd/2} td=200n rise=1
.meas tran window_close trig v(e) val={vdd/2} td=200n fall=1 targ v(plate) val={0.1*vdd} td=200n rise=1
.meas tran window trig v(e) val={vdd/2} td=200n rise=1 targ v(e) val={vdd/2} td=200n fall=1
.meas tran window_open_ns param='window_open*1e9'
.meas tran window_close_ns param='window_close*1e9'
.meas tran window_ns param='window*1e9'

