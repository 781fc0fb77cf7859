* supply, clock and load of the whole pump, shared by the pump testbenches

* a run settles within run_limit, and the stress testbench goes on for after_s past it
.param run_limit=12e-6 after_s=0
.param tstop={run_limit + after_s}
.param clock_period=50n clock_edge=1n

* supply ramps in 10 ns, every node starts at 0 V
.param supply_ramp=10n enable_at=0 enable_rise={supply_ramp}
vsupply vdd 0 pwl(0 0 {supply_ramp} {vdd})

* 20 MHz clock through a 1 kohm source
vclock clock_source 0 pulse(0 {vdd} 0 {clock_edge} {clock_edge} {clock_period/2-clock_edge} {clock_period})
rclock clock_source clk 1k

* enable follows the supply
* The stress testbench steps vstop to lower EN once the output has settled, and to raise it again.
venable enable_source enable_step pwl(0 0 {max(enable_at, 1p)} 0 {max(enable_at, 1p) + enable_rise} {vdd})
vstop enable_step 0 0
renable enable_source en 1k
* with the pin, edges of about 2 ns where vstop steps
cenable en 0 1p

xdut vdd 0 clk en vout decant_pump

* program-path stand-in: 20 pF and a sink that stays compliant near 0 V
cload vout 0 20p
vsense vout load 0
bload load 0 i={iload}*tanh(v(load)/0.1)

* integration
* On the extracted core the supply power converges within 1 % from a 1 ns bound down, while on the
* schematic no setting tried converges (design notes, supply power), so the 1 ns bound is kept.
.param max_step=1n
.options method=trap reltol=1e-3
.tran 1n {tstop} 0 {max_step} uic
