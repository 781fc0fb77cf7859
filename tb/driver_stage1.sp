* pump_driver under a stage-1 plate: two pump capacitors, fed by the clock generator

.param enable_on=20n
.include clock_bench.sp

* driver under test, with its supply, plate load and enable load each through an ammeter
vdriver vdd driver_supply 0
xdut q1 plate e driver_supply 0 pump_driver
vplate plate load 0
xcap node load pump_cap
xcap_second node load pump_cap
* pump node held by 1 nF, the stiffest node a plate can see
cnode node 0 1n
* bottom-plate parasitic, estimated
cbottom load 0 85f
venable_load e enable_load 0
cenable enable_load 0 150f

* Only the window is measured. The plate edges of two capacitors take about 10 ns, so the fixed
* supply windows of the single-capacitor testbench would cut through them at slow and sf.
.include driver_window.sp
.end
