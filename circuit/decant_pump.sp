* decant-pump top cell

.subckt decant_pump VDD VSS CLK EN VOUT
* supply strap of the clock generator and drivers
* estimated 20 squares of metal4 at 47 mohm/sq, kept apart so its current gives the logic share
rstrap_logic VDD vdd_logic 1

* phases
xclock CLK EN q1 q2 vdd_logic VSS pump_clockgen

* stages released bottom up after EN rises, and all held at once when it falls
xsequence EN run1 run2 run3 hold1 hold2 hold3 vdd_logic VSS pump_sequencer

* plate drivers and path enables
xdrive_a1 q1 run1 plate_a1 enable_a1 vdd_logic VSS pump_driver
xdrive_b1 q2 run1 plate_b1 enable_b1 vdd_logic VSS pump_driver
xdrive_a2 q2 run2 plate_a2 enable_a2 vdd_logic VSS pump_driver
xdrive_b2 q1 run2 plate_b2 enable_b2 vdd_logic VSS pump_driver
xdrive_a3 q1 run3 plate_a3 enable_a3 vdd_logic VSS pump_driver
xdrive_b3 q2 run3 plate_b3 enable_b3 vdd_logic VSS pump_driver

* stages, pump capacitors and transfer pairs
xcore VDD VSS n1 n2 VOUT a1 b1 a2 b2 a3 b3 plate_a1 plate_b1 plate_a2 plate_b2 plate_a3 plate_b3
+ enable_a1 enable_b1 enable_a2 enable_b2 enable_a3 enable_b3 hold1 hold2 hold3 pump_core

* estimated wire loads
* plate feeds from the drivers to the drawn core, about 100 um of metal3 each
* the core's extraction carries its own plate, pump-node, stage-node and output wiring
cwire_plate_a1 plate_a1 VSS 10f
cwire_plate_b1 plate_b1 VSS 10f
cwire_plate_a2 plate_a2 VSS 10f
cwire_plate_b2 plate_b2 VSS 10f
cwire_plate_a3 plate_a3 VSS 10f
cwire_plate_b3 plate_b3 VSS 10f
.ends decant_pump
