* decant-pump core testbench: the pump core alone, plates and enables driven as the drivers drive them

.param vdd=1.8 iload=20u
.param period=50n gap=1.5n edge=4.5n enable_edge=0.5n
.param open_delay=3.4n close_lead=3.4n
.param driver_r=400
.param tstop=4u

* supply
vsupply vdd 0 {vdd}

* phases, never low together, with a both-high gap
* phase 1 is low from edge to period/2 - gap, phase 2 from period/2 + edge to period - gap
vphase1 phase1 0 pulse(0 {vdd} {period/2 - gap} {edge} {edge} {period/2 + gap - edge} {period})
vphase2 phase2 0 pwl(0 0 {edge} {vdd} {period/2} {vdd} {period/2 + edge} 0 {period - gap} 0
+ {period - gap + edge} {vdd} {1.5*period} {vdd}) r={period/2}

* enables, each high only inside its plate's low time, with the drivers' margins
venable1 enable1 0 pulse(0 {vdd} {edge + open_delay} {enable_edge} {enable_edge}
+ {period/2 - gap - close_lead - edge - open_delay - 2*enable_edge} {period})
venable2 enable2 0 pulse(0 {vdd} {period/2 + edge + open_delay} {enable_edge} {enable_edge}
+ {period/2 - gap - close_lead - edge - open_delay - 2*enable_edge} {period})

* each plate and enable through its own driver's output resistance
* stage 2 runs on the opposite phases, as the drivers place them
rplate_a1 phase1 plate_a1 {driver_r}
rplate_b1 phase2 plate_b1 {driver_r}
rplate_a2 phase2 plate_a2 {driver_r}
rplate_b2 phase1 plate_b2 {driver_r}
rplate_a3 phase1 plate_a3 {driver_r}
rplate_b3 phase2 plate_b3 {driver_r}
renable_a1 enable1 enable_a1 {driver_r}
renable_b1 enable2 enable_b1 {driver_r}
renable_a2 enable2 enable_a2 {driver_r}
renable_b2 enable1 enable_b2 {driver_r}
renable_a3 enable1 enable_a3 {driver_r}
renable_b3 enable2 enable_b3 {driver_r}

* every stage released, hold1 to hold3 at 0
xcore vdd 0 n1 n2 vout a1 b1 a2 b2 a3 b3 plate_a1 plate_b1 plate_a2 plate_b2 plate_a3 plate_b3
+ enable_a1 enable_b1 enable_a2 enable_b2 enable_a3 enable_b3 0 0 0 pump_core

* load: 20 pF and a sink that stays compliant near 0 V
cload vout 0 20p
vsense vout load 0
bload load 0 i={iload}*tanh(v(load)/0.1)

* the stage nodes start under their final levels, so the output can only rise towards its own
.ic v(n1)={1.6*vdd} v(n2)={2.2*vdd} v(vout)={2.8*vdd}
.save v(vout) v(n1) v(n2)
.options method=trap reltol=1e-3
.tran 0.5n {tstop} 0 0.5n uic

.control
run

* a falling output would read high, so it is refused
meas tran start_v avg v(vout) from=2.95u to=3u
meas tran end_v avg v(vout) from=3.95u to=4u
meas tran final_v avg v(vout) from=3.5u to=4u
let fall_v = start_v - end_v
let fall_limit_v = 0.01*final_v
if fall_v > fall_limit_v
  echo "Error: vout falls by $&fall_v V over the last microsecond, more than 1 % of the output"
else
  let vout_v = final_v
  print vout_v
end
.endc
