* clock generator and five loaded drivers, shared by the clockgen and driver testbenches
* the including deck sets enable_on and places the sixth driver on q1

vsupply vdd 0 {vdd}
vgenerator vdd generator_supply 0
vclock clock 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclock clock clk 1k
venable enable 0 pwl(0 0 {enable_on} 0 {enable_on + 1n} {vdd})
renable enable en 1k
xgenerator clk en q1 q2 generator_supply 0 pump_clockgen

* route from the generator to the six drivers, estimated
croute1 q1 0 10f
croute2 q2 0 10f

* each pump node held by 1 nF, the stiffest node a plate can see
xdriver1b q1 vdd plate1b enable1b vdd 0 pump_driver
xcap1b node1b plate1b pump_cap
cnode1b node1b 0 1n
cbottom1b plate1b 0 75f
cenable1b enable1b 0 150f
xdriver1c q1 vdd plate1c enable1c vdd 0 pump_driver
xcap1c node1c plate1c pump_cap
cnode1c node1c 0 1n
cbottom1c plate1c 0 75f
cenable1c enable1c 0 150f
xdriver2a q2 vdd plate2a enable2a vdd 0 pump_driver
xcap2a node2a plate2a pump_cap
cnode2a node2a 0 1n
cbottom2a plate2a 0 75f
cenable2a enable2a 0 150f
xdriver2b q2 vdd plate2b enable2b vdd 0 pump_driver
xcap2b node2b plate2b pump_cap
cnode2b node2b 0 1n
cbottom2b plate2b 0 75f
cenable2b enable2b 0 150f
xdriver2c q2 vdd plate2c enable2c vdd 0 pump_driver
xcap2c node2c plate2c pump_cap
cnode2c node2c 0 1n
cbottom2c plate2c 0 75f
cenable2c enable2c 0 150f
