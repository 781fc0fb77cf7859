decant-pump datasheet
=====================

decant-pump is a three-stage charge pump for SKY130 microcontrollers. It raises the 1.62 to 1.98 V
core supply above 4.6 V at 20 uA to feed a flash or EEPROM program path, from -40 to 125 C. Each
stage is the PMOS-switching dual-path stage of Lee and Chung ("Complementary Dual-Path Charge Pump
with High Pumping Efficiency in Standard CMOS Logic Technology", section II). Its two pump nodes are
driven by opposite clock phases, and the transfer gates of one path are driven by the other path,
so no switch loses a threshold. Every switch is a g5v0d10v5 PMOS and every pump capacitor a
cap_mim_m3_1. The precharge gates of a stage are driven through a capacitive level shifter from the
node one step below the stage input, which keeps every oxide within two stage steps. The clock
generator and the six plate drivers are built from the kit's 01v8 core devices.

Block diagram
-------------

::

               EN
               │
               ▼
    CLK ──► clock generator ──► q1, q2 (both low while EN is low)
                                   │
                                   ▼
                         6 plate drivers ──► plates ──► pump capacitors
                                   │                    (10 pF a node in stage 1, 5 pF in stages 2 and 3)
                                   └──► precharge enables, e = NOR(q, plate)
                                                 │
    VDD ──► stage 1 ──► n1 ──► stage 2 ──► n2 ──► stage 3 ──► VOUT
    ref:    VSS                VDD                n1

The ref row gives the reference of each stage, the node one step below its input, to which its
level shifter and the isolated p-wells of its pull-downs are tied.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - Core supply, 1.62 to 1.98 V. It is also the input of stage 1.
   * - VSS
     - supply
     - Ground and substrate.
   * - CLK
     - input
     - Clock, 20 MHz at VDD levels.
   * - EN
     - input
     - High runs the pump. Low parks both clock phases low and lets the stages empty back towards
       VDD.
   * - VOUT
     - output
     - Pumped output.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Clock frequency, VDD levels
     -
     - 20
     -
     - MHz
   * - Load current
     - 0
     - 20
     - 40
     - uA
   * - Load capacitance
     -
     - 20
     -
     - pF

The output is specified at 20 uA. The range from 0 to 40 uA is the sweep over which the model is
compared with the transistors. The kit gives its models of the 01v8 core devices to 1.95 V, which
is 30 mV under the top of the supply range (see Stress).

The figures are simulated at five corners. The passives are the kit's resistor and capacitor
corners, and the slow corner takes low capacitance because the smallest pump capacitor gives the
lowest output.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - R and C
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - slow
     - ss
     - 1.62
     - -40
     - low
   * - fast
     - ff
     - 1.98
     - 125
     - high
   * - sf
     - sf
     - 1.62
     - -40
     - low
   * - fs
     - fs
     - 1.62
     - -40
     - low

Electrical characteristics
--------------------------

The load is 20 uA into 20 pF unless a row says otherwise. The output at VDD 1.62 V and 125 C takes
each corner's process and passives. The stress rows run at 0 and 20 uA and at both ends of the
temperature range. The ripple with mismatch is simulated with 10 fixed seeds at tt, and supply power
and efficiency are specified at tt alone. Supply power is all the power drawn from VDD, including
the clock generator and the drivers.

The load and stress figures are extracted figures. They come from the whole pump with the drawn pump
core extracted by Magic (capacitance only) and the clock generator and drivers simulated as
schematics. The row of the model against the transistors compares the model of the pump with that
same whole pump from 0 to 40 uA, and the stage step is a figure of the model, fitted from runs of
each stage of the extracted core. Supply power and efficiency carry about 10 % of uncertainty from
the simulator step (see Not verified).

.. include:: characteristics.rst

Stress
------

The stress figures below come from the CI run on commit 185a7ea on the extracted core. Each is the
worst over the five corners, 0 and 20 uA and both ends of the temperature range, except the bias
after EN falls, which is simulated at 20 uA at each corner's own temperature with EN falling at
5 us. The extracted netlist is flat, so the devices are named from its nets.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (V)
     - Worst (V)
     - Where
     - Status
   * - Gate-source, gate-drain or gate-well voltage
     - at most 5.5
     - 4.59
     - stage-3 well switch, fast, -40 C, 20 uA
     - met
   * - Drain-source voltage
     - at most 10.5
     - 3.94
     - stage-1 gate pull-down, fast, -40 C, no load
     - met
   * - Junction forward bias at start-up
     - at most 0.3
     - 1.44
     - stage-3 latch, fast, -40 C, no load
     - missed
   * - Junction forward bias in steady state
     - at most 0.3
     - 0.35
     - gate logic of a driver, slow, -40 C, no load
     - missed
   * - Junction forward bias after EN falls
     - at most 0.3
     - 0.99
     - stage-3 latch, sf, 20 uA
     - missed
   * - Voltage across one MIM capacitor
     - 5.0, kit model range
     - 3.93
     - stage-1 balance capacitor, fast, -40 C, no load
     - inside
   * - Largest voltage on a core 01v8 device (core_v)
     - 1.95, kit model range
     - 2.51
     - stack node of a driver at power-up, fast, 125 C, no load
     - over the range, no limit

At start-up the stage-3 level-shifter latch forward-biases, by 1.06 to 1.44 V at every corner,
because the node order ref < in < out, on which the wells rely, is inverted while the chain charges.
The well selectors that would restore it failed their review (design review, findings 24 to 29).
After EN falls the same latch forward-biases by 0.67 V at fast to 0.99 V at sf. In steady state the
stage-1 precharge drain also reaches 0.35 V into its switched well (fast, -40 C). On the schematic the follow capacitors keep every switched-well junction under 0.3 V in
steady state (0.28 V worst, signoff sim of the stress testbench, commit e9012cc).

The kit's models of the core devices reach 1.95 V, so at the 1.98 V top of the supply range the
clock generator and drivers already work outside them. The 2.51 V of core_v is the stack node of a
driver while VDD ramps through about 0.8 V at power-up. In a debug copy of the stress testbench
(schematic, commit 856606a) the node rose the same way in every integration setting, and so did one
long nfet_01v8 alone, which points at the model rather than at the circuit (design notes, section
Core devices see more than the kit's 1.95 V). The figure was 2.80 V on the
schematic in the run on commit e8c25b0.

Model
-----

pump/model.py models the pump as a chain of three stages, each a swing that falls with the charge
it passes through its charge-transfer and switch resistance, with the switch resistance taken at
the gate drive that the stage below gives it (design notes, pump model). Its parameters are fitted
at each corner from runs of the stages of the extracted core: stage 1 alone, and stages 2 and 3
together on a stand-in for stage 1. It also gives supply power, efficiency and ripple. Against the
whole pump with the extracted core, over a settled staircase from 0 to 40 uA, its output lies
within 22 mV at tt, 82 mV at slow, 52 mV at fast, 58 mV at sf and 10 mV at fs, and its largest error
at every corner is at 40 uA, where the pump at slow and sf falls to 4.56 and 4.42 V as the gate drive
of stage 3 reaches its threshold (CI run on commit 185a7ea). At 20 uA the model gives 39.0 %
efficiency at tt against 39.1 % for the transistors. Its ripple at fast reads 21.8 mV against
11.3 mV, and within 1 mV of the transistors at the other corners.

The model's records over load to 60 uA, supply from 1.4 to 1.98 V and clock from 10 to 30 MHz at the
five corners are in the model records (make records). They are the model's alone, beside the
transistor staircase, and the model does not describe start-up, so its lowest supply with an
operating point is not a start supply.

Enable
------

While EN is high the clock generator passes CLK to the drivers as two phases, q1 and q2, and the
pump runs. When EN falls, both phases park low. Every precharge window then opens and both transfer
switches of each stage conduct back from the stage output, so the stages empty towards VDD through
their own switches. The chain empties in this way only until each step is about one threshold,
because the gates of stages 2 and 3 are referred to nodes that fall with it. Below that the output
is taken down by the load alone, at about 1 V/us with 20 uA. With no load it stays near 4.9 V at ff,
1.98 V, -40 C.

.. list-table::
   :header-rows: 1

   * - Case
     - EN low (V)
     - +100 ns (V)
     - +1 us (V)
     - +4 us (V)
     - Run
   * - tt, 20 uA
     - 6.70
     - 5.57
     - 4.18
     - 1.36
     - CI run on commit e5b6705, stress testbench, EN falling at 5 us, extracted core
   * - ff, 1.98 V, -40 C, no load
     - 7.71
     - 5.97
     - 5.04
     - 4.85
     - signoff sim of the stress testbench, schematic, before stage 1 took 10 pF

Once the load has taken VOUT under n2, the stage-3 junctions forward-bias, by 0.86 V at the latch
at tt and up to 0.99 V at sf (see Stress). A restart after a stop is not judged by any row (see Not verified).

Area
----

The drawn pump core (the three stages, their pump capacitors and transfer pairs) covers 86674 um2.
This is the LVS figure pump_core.area_um2 of the sign-off run of the pump core configuration in the
CI run on commit 185a7ea, the same as on commit 0ac8006 (design notes, section Pump core drawing).
The core has no DRC errors in the kit's
KLayout deck or in Magic, and LVS matches its 23 ports. The clock generator and drivers are not
drawn, so their area is not included.

Curves
------

The curves come from the model testbench of the same run as the electrical characteristics. Its
transistor figures are the whole pump with the extracted core, and a hollow marker is a load level
that had not settled when it ended. The supply power of the transistors, and so their efficiency,
carries about 10 % of uncertainty from the simulator step.

.. figure:: output_load.png

   Output voltage against load current. Lines are the model, markers the whole pump with the
   extracted core (|run|).

.. figure:: efficiency_load.png

   Efficiency, output power over supply power, against load current. Lines are the model, markers
   the whole pump with the extracted core (|run|).

.. figure:: startup.png

   Output from a cold start with the clock running, 20 uA into 20 pF. tt is drawn in black and
   the other corners lighter (whole pump, extracted core, |run|).

.. figure:: ripple.png

   Output ripple over the last four clock periods of the start-up at tt, 20 uA, once settled
   (whole pump, extracted core, |run|).

.. figure:: pump_core.png

   Drawn pump core in the kit's layer colours, from the drawing script layout/pump_core.py
   (make picture).

Not verified
------------

The items below are not met, or not run, and stand in the project's open items (signoff/pending).
Each figure is the worst found, and the run that gave it is named.

.. list-table::
   :header-rows: 1

   * - Item
     - Status
     - Figure and run
   * - Junction forward bias after EN falls
     - missed
     - 0.67 to 0.99 V against 0.3 V at the stage-3 latch at every corner, 20 uA, 3.6 to 4 us after EN
       fell (CI run on commit 185a7ea, extracted core). A start-up bypass parked on while EN is low met the limit on the
       schematic at tt (0.237 V, signoff sim of the stress testbench), but it is not drawn, costs
       2.8 points of efficiency and was simulated only at tt and at fast, -40 C, so it is not in
       the circuit.
   * - Junction forward bias at start-up and in steady state
     - missed
     - 1.44 V at start-up and 0.35 V in steady state against 0.3 V (see Stress), in the row
       forward_v of the CI run on commit 185a7ea.
   * - Node order at start-up
     - open
     - The well selectors of the latch n-wells and the isolated p-wells failed review. The p-well
       selector stops the simulator, and the latch well still forward-biases by 1.04 to 1.14 V at
       power-up (design review, findings 24 to 29, on a copy of the schematic).
   * - Restart after a stop, supply ramp with EN low
     - not run by any row
     - A restart forward-biased by 0.90 V and a supply ramp with EN low by 0.65 V (design review,
       findings 28 and 29, on a copy of the schematic).
   * - Start-up bias of a stage at the process crossings
     - missed
     - 1.28 to 1.51 V in the stage testbench at the five crossings outside the locked corners
       (make crossings, schematic, commit fb5a7d9).
   * - Supply power
     - does not converge
     - 306, 288 and 263 uW at maximum steps of 1, 0.2 and 0.1 ns at tt (debug copy of the load
       testbench on the schematic, 12 us), while the output stays within 56 mV. Supply power and
       efficiency therefore carry about 10 % of uncertainty.
   * - Output at VDD 1.4 V, stretch goal of at least 4.0 V
     - refused
     - The output still rose by 0.12 V over its last microsecond at 12 us, tt (CI run on commit
       185a7ea, extracted core). The lowest supply that starts the pump within 12 us at 20 uA is
       1.4 V at tt, 1.5 V at slow, sf and fs, and 1.3 V or less at fast (load testbench, schematic,
       commit e8c25b0).
   * - Voltage on the core 01v8 devices
     - over the kit's model range, no limit
     - 2.51 V against 1.95 V (see Stress), and the supply itself reaches 1.98 V.
   * - Settling
     - inside the specification, over the design budget
     - 4.94 us at slow and 5.53 us at sf, inside the 10 us limit but over the 4 us design budget
       (CI run on commit 185a7ea, extracted core).
   * - Precharge gate charge of stage 1
     - over budget, no row
     - 52.5 fF at fast, 125 C, against 50 fF (stage testbench, schematic, commit e9012cc).
   * - Clock generator and drivers
     - not drawn
     - Simulated as schematics, with 10 fF for each plate feed outside the core.
