* decant-pump load testbench: start-up, output, ripple and efficiency at iload

.param vdd=1.8 iload=20u
.include ../circuit/decant_pump.sp
.include pump_bench.sp

* the pump starts slowly under 1.5 V, so a run there may take 20 us to settle
.param run_limit={vdd < 1.5 ? 20e-6 : 12e-6}

* supply charge meter
* the simulator integrates the supply current with its own method, so the charge is exact where
* averaging the sampled spikes of the plate edges is not
fsupply_meter 0 supply_charge vsupply 1
csupply_meter supply_charge 0 1

.save v(vout) v(vdd) i(vsense) v(supply_charge) @r.xdut.rstrap_logic[i]

.include settle.sp

.control
* refuse a final value read on a ramp
let early_s = end_s - 1e-6
let early_end_s = end_s - 0.95e-6
let late_s = end_s - 0.05e-6
meas tran start_v avg v(vout) from=$&early_s to=$&early_end_s
meas tran end_v avg v(vout) from=$&late_s to=$&end_s
meas tran final_v avg v(vout) from=$&early_s to=$&end_s
let drift_v = abs(end_v - start_v)
let drift_limit_v = 0.01*final_v
if drift_v > drift_limit_v
  echo "Error: vout still moves by $&drift_v V over the last microsecond, more than 1 % of the output"
else
  let vout_v = final_v
  print vout_v

  let threshold = 0.9*vout_v
  meas tran settle_s when v(vout)=threshold cross=last
  let settle_us = settle_s*1e6
  print settle_us

  let ripple_from_s = end_s - 0.2e-6
  meas tran ripple_v pp v(vout) from=$&ripple_from_s to=$&end_s
  let ripple_mv = ripple_v*1e3
  print ripple_mv

  * the last time point can fall a hair short of the stop, so the charge is read one period early
  let charge_from_s = end_s - 1.05e-6
  let charge_to_s = end_s - 0.05e-6
  meas tran charge_start find v(supply_charge) at=$&charge_from_s
  meas tran charge_end find v(supply_charge) at=$&charge_to_s
  meas tran supply_v avg v(vdd) from=$&early_s to=$&end_s
  let supply_uw = -supply_v*(charge_end - charge_start)/1e-6*1e6
  let logic_w = v(vdd)*@r.xdut.rstrap_logic[i]
  meas tran logic_avg avg logic_w from=$&early_s to=$&end_s
  let supply_logic_uw = logic_avg*1e6
  let supply_pump_uw = supply_uw - supply_logic_uw
  print supply_uw supply_logic_uw supply_pump_uw

  let output_w = v(vout)*i(vsense)
  meas tran output_avg avg output_w from=$&early_s to=$&end_s
  let output_uw = output_avg*1e6
  let efficiency_pct = 100*output_uw/supply_uw
  print output_uw efficiency_pct
end
.endc
