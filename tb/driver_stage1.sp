* pump_driver under a stage-1 plate: two pump capacitors, fed by the clock generator

.param enable_on=20n
.include clock_bench.sp

* plate load, bottom-plate parasitic estimated
xcap node load pump_cap
xcap_second node load pump_cap
cbottom load 0 85f

* Only the window is measured. The plate edges of two capacitors take about 10 ns, so the fixed
* supply windows of the single-capacitor testbench would cut through them at slow and sf.
.include driver_window.sp
.end
