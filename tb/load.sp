* decant-pump load testbench: start-up, output, ripple and efficiency at iload

.param vdd=1.8 iload=20u enable_off=1
.include ../circuit/decant_pump.sp
.include pump_bench.sp

.save v(vout) v(vdd) i(vsupply) i(vsense)

.control
run

* final value over the last microsecond, 20 whole clock periods
meas tran vout_v avg v(vout) from=11u to=12u
let threshold = 0.9*vout_v
meas tran settle_s when v(vout)=threshold cross=last
let settle_us = settle_s*1e6
print settle_us

meas tran ripple_v pp v(vout) from=11.8u to=12u
let ripple_mv = ripple_v*1e3
print ripple_mv

let supply_w = -v(vdd)*i(vsupply)
let output_w = v(vout)*i(vsense)
meas tran supply_avg avg supply_w from=11u to=12u
meas tran output_avg avg output_w from=11u to=12u
let supply_uw = supply_avg*1e6
let output_uw = output_avg*1e6
let efficiency_pct = 100*output_avg/supply_avg
print supply_uw output_uw efficiency_pct
.endc
