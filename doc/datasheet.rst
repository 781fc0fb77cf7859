decant-pump datasheet
=====================

decant-pump is a three-stage charge pump for SKY130 microcontrollers. It raises the 1.62 to 1.98 V
core supply above 4.6 V at 20 uA to feed a flash or EEPROM program path, from -40 to 125 C. Each
stage is the PMOS-switching dual-path stage of Lee and Chung ("Complementary Dual-Path Charge Pump
with High Pumping Efficiency in Standard CMOS Logic Technology", section II). Its two pump nodes are
driven by opposite clock phases, and the transfer gates of one path are driven by the other path,
so no switch loses a threshold. Every switch is a g5v0d10v5 PMOS and every pump capacitor a
cap_mim_m3_1. The precharge gates of a stage are driven through a capacitive level shifter from the
node one step below the stage input, which keeps every oxide within two stage steps. Each stage has
a bypass from its input to its output, on while the stage is held. A sequencer holds every stage
while EN is low and releases the stages one after another after EN rises. The clock generator, the
sequencer and the six plate drivers are built from the kit's 01v8 core devices.

Block diagram
-------------

::

               EN ──► sequencer ──► run1..3 to the drivers, hold1..3 to the bypasses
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
     - High releases stage 1, 2 and 3 in turn and runs the pump. Low holds every stage, and the
       bypasses bring the stage nodes and the output back to VDD.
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
each stage of the extracted core. On the extracted core supply power converges within 1 % with the
simulator step (349.1, 346.6 and 346.1 uW at maximum steps of 1, 0.2 and 0.05 ns at tt, signoff sim
of the load testbench on this circuit), and the table gives the 1 ns figures.

.. include:: characteristics.rst

Stress
------

The stress figures below come from the CI run on commit 5e2e367 on the extracted core. Each is the
worst over the five corners, 0 and 20 uA and both ends of the temperature range. Every stress run
lowers EN once the output has settled and runs 5 us more, and a restart run at 20 uA at each
corner's own temperature raises EN again 2 us after it fell. The extracted netlist is flat, so the
devices are named from its nets.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (V)
     - Worst (V)
     - Where
     - Status
   * - Gate-source, gate-drain or gate-well voltage
     - at most 5.5
     - 4.70
     - stage-3 pump-node tie 23 ns after EN fell, fast, -40 C, no load
     - met
   * - Drain-source voltage
     - at most 10.5
     - 5.39
     - stage-3 bypass-gate cascode as EN falls, fast, -40 C, no load
     - met
   * - Junction forward bias at start-up
     - at most 0.3
     - 1.15
     - stage-3 pump node over its transfer well as stage 3 is released, fast, -40 C, no load
     - missed
   * - Junction forward bias in steady state
     - at most 0.3
     - 0.37
     - stage-1 pump node over its switched well, fast, -40 C, no load
     - missed
   * - Junction forward bias after EN falls
     - at most 0.3
     - 0.76
     - stage-3 latch, fs, -40 C, no load
     - missed
   * - Junction forward bias over a restart
     - at most 0.3
     - 1.12
     - stage-3 pump node over its transfer well as stage 3 is released again, slow, 20 uA
     - missed
   * - Voltage across one MIM capacitor
     - 5.0, kit model range
     - 4.06
     - stage-2 pump capacitor as EN falls, fast, 125 C, no load
     - inside
   * - Largest voltage on a core 01v8 device (core_v)
     - 1.95, kit model range
     - 2.63
     - NAND stack of the clock generator at power-up, fast, -40 C, no load
     - over the range, no limit

At power-up the bypasses hold n1, n2 and VOUT at VDD until stage 1 runs, so the inversion of the
stage nodes that forward-biased the stage-3 latch by up to 1.44 V in the circuit before them is
gone. A stage released by the sequencer still starts with its output equal to its input, so its
first cycles swing its pump nodes about VDD from where its well switches and transfer-well
selectors expect them, and those wells lag by up to 1.15 V. While stage 1 charges the output
through the stage-2 and stage-3 bypasses, the drop across the stage-2 bypass puts n2 under n1, the
reference of stage 3 (up to 0.90 V at 125 C). After EN falls the stage-3 latch is left above its
falling input at fs (0.76 V), and the worst junction elsewhere is 0.29 to 0.47 V. In steady state
the switched wells lag their pump nodes by up to 0.37 V.

The kit's models of the core devices reach 1.95 V, so at the 1.98 V top of the supply range the
clock generator and drivers already work outside them. The 2.63 V of core_v is the NAND stack of
the clock generator at power-up. In a debug copy of the stress testbench (schematic, commit
856606a) such a node rose the same way in every integration setting, and so did one long
nfet_01v8 alone, which points at the model rather than at the circuit (design notes, section Core
devices see more than the kit's 1.95 V).

Model
-----

pump/model.py models the pump as a chain of three stages, each a swing that falls with the charge
it passes through its charge-transfer and switch resistance, with the switch resistance taken at
the gate drive that the stage below gives it (design notes, pump model). Its parameters are fitted
at each corner from runs of the stages of the extracted core: stage 1 alone, and stages 2 and 3
together on a stand-in for stage 1. It also gives supply power, efficiency and ripple. Against the
whole pump with the extracted core, over a settled staircase from 0 to 40 uA, its output lies
within 21 mV at tt, 70 mV at slow, 50 mV at fast, 134 mV at sf and 12 mV at fs, and its largest error
at slow and sf is at 40 uA, where the pump falls to 4.44 and 4.24 V as the gate drive of stage 3
reaches its threshold (CI run on commit 5e2e367). At 20 uA the model gives 38.0 % efficiency at tt
against 38.2 % for the transistors. Its ripple at fast reads 17.3 mV against 10.8 mV, and within
1 mV of the transistors at the other corners.

The model's records over load to 60 uA, supply from 1.4 to 1.98 V and clock from 10 to 30 MHz at the
five corners are in the model records (make records), made on the circuit before the bypasses and
the sequencer and not made again since. They are the model's alone, beside the
transistor staircase, and the model does not describe start-up, so its lowest supply with an
operating point is not a start supply.

Enable
------

While EN is low the sequencer holds every stage. The drivers of a held stage keep both of its
plates and both of its enables low, its bypass is on, its pump nodes are tied to its input and its
level-shifter latch is pinned to a closed window. The clock generator parks both phases low, so
nothing switches, and the three bypasses hold n1, n2 and VOUT at VDD, less their drop under a load.
With EN low the sequencer draws 0.5 nA at tt. The two clamp diodes of each bypass gate conduct at
ff and 125 C, where VDD exceeds their two thresholds. A DC check of one stage's gate circuit with the
2/0.5 clamps (schematic) gave about 3.7 uA for that clamp chain alone, and under 1 uA at tt and at
-40 C. The plate drivers and the clock generator also leak with EN low, most at ff and 125 C. The
standby current of the whole block has not been characterised.

When EN rises the sequencer releases stage 1, then stage 2 and stage 3, so that each stage has
built its step before the level shifter above it sees an edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - sf
     - fs
   * - EN rising to stage 1 released (ns)
     - 191
     - 292
     - 151
     - 284
     - 231
   * - Gap between two stage releases (ns)
     - 409
     - 631
     - 323
     - 613
     - 497
   * - EN falling to every stage held (ns)
     - 1.9
     - 2.8
     - 1.5
     - 2.5
     - 2.3

The figures come from the sequencer testbench of the CI run on commit 5e2e367 (schematic).

When EN falls every stage is held at once. The bypass gates are clamped about two thresholds under
their outputs while the chain is high, so the chain empties into VDD through the three bypasses,
the output first. The output after EN fell was:

.. list-table::
   :header-rows: 1

   * - Case
     - EN low (V)
     - +100 ns (V)
     - +1 us (V)
     - +5 us (V)
   * - tt, 1.8 V, 125 C, 20 uA
     - 6.65
     - 2.30
     - 1.76
     - 1.76
   * - tt, 1.8 V, -40 C, no load
     - 6.93
     - 2.10
     - 1.80
     - 1.80
   * - fast, 1.98 V, -40 C, no load
     - 7.65
     - 2.20
     - 1.98
     - 1.98
   * - sf, 1.62 V, -40 C, 20 uA
     - 5.81
     - 1.98
     - 1.54
     - 1.54

The figures come from the stress runs of the CI run on commit 5e2e367, extracted core.

Five microseconds after EN falls the output lies within 0.08 V of VDD at every corner, at 0 and
20 uA and both ends of the temperature range, which the row stop_output holds at 0.3 V. When EN
rises again 2 us after it fell, the output is back at its earlier value within the 10 us that the
row restart_output allows, at every corner.

Area
----

The drawn pump core (the three stages with their bypasses, their pump capacitors and transfer
pairs) covers 105890 um2. This is the LVS figure pump_core.area_um2 of the sign-off run of the pump
core configuration in the CI run on commit 5e2e367.
The core has no DRC errors in the kit's
KLayout deck or in Magic, and LVS matches its 26 ports. The clock generator, the sequencer and the
drivers are not drawn, so their area is not included.

Curves
------

The curves come from the model testbench of the same run as the electrical characteristics. Its
transistor figures are the whole pump with the extracted core, and a hollow marker is a load level
that had not settled when it ended.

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
   * - Junction forward bias at start-up and in steady state
     - missed
     - 0.85 to 1.15 V at every corner at start-up and up to 0.37 V in steady state against 0.3 V
       (see Stress), in the row forward_v of the CI run on commit 5e2e367, extracted core.
   * - Junction forward bias after EN falls
     - missed
     - 0.29 to 0.76 V against 0.3 V, worst at the stage-3 latch at fs, -40 C, no load (row
       stop_forward, same run).
   * - Junction forward bias over a restart
     - missed
     - 0.91 to 1.12 V against 0.3 V at every corner, 20 uA, as a stage is released again (row
       restart_forward, same run).
   * - Start-up bias of a stage at the process crossings
     - missed
     - 1.28 to 1.51 V in the stage testbench at the five crossings outside the locked corners
       (make crossings, schematic, commit fb5a7d9, before the bypasses).
   * - Supply ramp over 10 us
     - recorded, not a row
     - With the supply rising over 10 us (make ramps, tt and fast, extracted core) junctions
       forward-bias by 0.46 to 0.70 V with EN low and 0.82 to 1.04 V with EN high, and with EN low
       a stage-3 pump node stands 0.54 V over its transfer well at tt. The pump starts in every case
       and no gate sees more than 4.1 V (design notes, supply ramp over 10 us).
   * - Stage-1 level shifter
     - not repaired
     - Its ref is VSS and its input VDD, so it shifts nothing, and its latch flips with 11 % margin
       at fs on the extraction without a mismatch run (design review, finding 37).
   * - Supply power on the schematic
     - does not converge
     - 306, 288 and 263 uW at maximum steps of 1, 0.2 and 0.1 ns at tt (debug copy of the load
       testbench on the schematic, 12 us). The extracted figures given here converge within 1 %.
   * - Standby current with EN low
     - not characterised, no limit
     - The supply current of the whole block with EN low has not been measured. The 3.7 uA at ff,
       125 C is one stage's clamp chain alone, and the plate drivers and the clock generator leak
       beside it (see Enable).
   * - Voltage on the core 01v8 devices
     - over the kit's model range, no limit
     - 2.63 V against 1.95 V (see Stress), and the supply itself reaches 1.98 V.
   * - Settling
     - inside the specification, over the design budget
     - 3.84 us at slow and 4.16 us at sf, inside the 10 us limit but over the 4 us design budget at
       sf (CI run on commit 5e2e367, extracted core).
   * - Precharge gate charge of stage 1
     - over budget, no row
     - 52.5 fF at fast, 125 C, against 50 fF (stage testbench, schematic, commit e9012cc).
   * - Clock generator, sequencer and drivers
     - not drawn
     - Simulated as schematics, with 10 fF for each plate feed outside the core.
