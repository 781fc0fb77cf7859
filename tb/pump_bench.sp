* supply, clock and load of the whole pump, shared by the pump testbenches

* a run ends at run_limit, or 4 us after EN falls inside it
.param run_limit=12e-6
.param tstop={min(run_limit, enable_off + 4e-6)}
.param clock_period=50n clock_edge=1n

* supply ramps in 10 ns, every node starts at 0 V
vsupply vdd 0 pwl(0 0 10n {vdd})

* 20 MHz clock through a 1 kohm source
vclock clock_source 0 pulse(0 {vdd} 0 {clock_edge} {clock_edge} {clock_period/2-clock_edge} {clock_period})
rclock clock_source clk 1k

* enable follows the supply, and falls at enable_off
venable enable_source 0 pwl(0 0 10n {vdd} {enable_off} {vdd} {enable_off+2n} 0)
renable enable_source en 1k

xdut vdd 0 clk en vout decant_pump

* program-path stand-in: 20 pF and a sink that stays compliant near 0 V
cload vout 0 20p
vsense vout load 0
bload load 0 i={iload}*tanh(v(load)/0.1)

* integration
* no setting tried converges: steps of 0.05, 0.2 and 0.5 ns reach other states than 1 and 0.1 ns
* (design notes, supply power), and trtol 1 doubles the cost for 11 mV, so the default bound is kept
.options method=trap reltol=1e-3
.tran 1n {tstop} 0 1n uic
