Design notes
============

Failures met while the blocks were designed, each with its cause and the fix that was kept.
Every figure here comes from the schematic, from the block testbenches or from whole-pump runs of
the load and stress testbenches made while the blocks were sized, and the testbench is named where
it is not the block's own.

Clock generator and drivers
---------------------------

Soft gate ramps gave no plate delay
   Slowing the turn-on of the driver output devices moved the plate's 10 % point by only about
   1 ns, because a partly-on output PMOS already moves 5 pF. The driver now makes a real delay
   (a current-starved inverter and a squaring inverter) and drives the output gates from
   NAND(q, late) and NOR(q, late), so each output device turns on sharply after the delay and the
   one being switched off goes off at once.

Longer limiters stopped adding delay
   Past about 5 um a longer limiter adds no delay and can remove it, because the charge stored in
   its own channel is dumped onto the ramp node. The limiters are 5 um or shorter and the ramp node
   carries a 1.2/1.1 MOS capacitor. The starved table shows the effect.

Shoot-through from slow ramps
   The clock generator's output inverter, driven straight from the slow ramp, drew crowbar
   current at the fast corner. A long-L squaring inverter and one more inverter were added, which
   keeps four inversions.

A single skewed NOR opened the window late
   With one gate driving the 150 fF enable load, the low plate trip point forced a weak pull-up
   that opened the enable up to 7 ns late at slow. A small skewed NOR is now followed by a buffer.

A rail-gated limiter in the NOR opened the window early
   A limiter with its gate at VSS in the NOR pull-up saved the gate charge of the long
   plate-gated PMOS but brought the window opening to about zero. The plate-gated 0.42/3 PMOS was
   kept.

Unequal edge delays stretched the plate gap
   With a 0.42/2.5 pull-up limiter the plate fell 0.7 to 0.9 ns later than it rose, which widened
   the plate gap to 3.3 ns at slow and shortened the window. A 0.42/1.5 limiter matches the plate
   gap to the phase gap.

Driver power read wrong by up to 0.5 uW
   Integration windows that clipped the next edge, trapezoidal ringing under a rectifying load and
   averaging error at the default tolerance each moved the figure. The driver testbench integrates
   from rest to rest, runs at reltol = 1e-4 and limits the step to 0.05 ns.

Enable NOR pull-up node pumped past the rails
   The node between the two series PMOS of the enable NOR floats while q is high, and the long
   plate-gated PMOS hands half of its channel charge to it at every plate edge. It rose 0.66 V above
   VDD and forward-biased a drain junction every cycle (stress testbench, tt and fast). With the two
   PMOS swapped it fell to -6 V at the fast plate edges of stage 3, which would overstress a core
   gate, and a limiter with its gate at VSS in place of the long device opened the window before
   the plate reached 10 %. The first order is kept and the node carries a 2.5/1.2 MOS capacitor of
   about 25 fF, which holds it inside the rails with the window figures unchanged.

Clock generator squaring node dips below ground
   The fast falling edge of the ramp node reaches the long 0.42/1.2 squaring inverter, whose
   channel charge and gate overlap pull its output 0.58 V below ground for a few hundred
   picoseconds every cycle (stress testbench, tt, -40 C, 20 uA). A capacitor on that node would
   slow the undelayed phase edge and eat the non-overlap gap, so the dip is not mended yet and stands
   in the list of open items.

Stage and transfer pair
-----------------------

Start-up diode stalled the simulator
   With the kit's p+ to n-well diode (diode_pd2nw_11v0 or diode_pd2nw_05v5) as the start-up
   diode, Newton took about 29 iterations a time point, and 1 us of the whole pump took over
   12 minutes on one thread. Without that diode the same deck ran 20 ns in 0.5 s. The start-up
   device is a diode-connected 4/0.5 g5v0d10v5 PMOS in its own n-well at the stage output, which is
   off with one step of reverse bias in operation.

Reverse charge read near 100 %
   The drain current of a kit MOS as ngspice reports it has no sign, so the first reverse-charge
   figure counted every forward coulomb as reverse. The stage testbench takes the direction from
   the terminal voltages.

Stage-3 capacitor choice broke the kit library
   Selecting the series capacitor pair with ngspice's .if broke the loading of the kit's models.
   The stage testbench places both capacitor kinds and leaves the unused one on 1 Gohm.

Wide well switch to the input coupled the well down
   At 6 um the well switch to the input raised the in-to-well forward bias at slow to 0.30 V,
   because its drain overlap couples the fall of the precharge gate into the well. It is 1 um.

Well kicked down when the window opens
   The fall of the precharge gate kicks the switched well down through the gate-to-body
   capacitance of the precharge switch, after the well switch to the pump node has turned off.
   This causes about 0.13 V of the in-to-well forward bias. The small well switch to the input and
   the 2 um pull-down hold it under 0.3 V in the stage testbench.

First switch sizing settled too slowly at slow
   With 18 um precharge and 12 um transfer switches the whole pump settled in 9.4 us at the slow
   corner. Start-up is current-limited there, because the one-step gate drive of stages 2 and 3
   falls to about the threshold while the 20 pF load charges, and at 40 uA the step collapsed to
   1.0 V. The switches are 28 um and 16 um.

Differences written inside a loop read wrong
   The expression v(x,y) inside a foreach loop of the stage testbench gave a wrong coupling
   figure. The differences are written out one by one.

Whole pump
----------

Driver output floated between phases
   The first driver turned the outgoing output device off at the phase edge and the incoming one on
   only after its 2 ns delay, so every plate floated for about 2 ns at each edge. A floating plate
   leaves its pump node with only its own parasitic to ground, and the charge taken by the
   precharge gate pull-up moved both by 0.12 V. The output gates are now driven from the delayed
   phase and a copy of it a few hundred picoseconds later, which leaves the plate undriven only for
   that long.

Supply power depends on the simulator step
   At tt and 20 uA the whole pump reached a different state for each choice of maximum step and
   integration method, with the same netlist. Supply power came out between 223 and 379 uW over
   trapezoidal and Gear integration, maximum steps of 0.1 to 1 ns and reltol down to 1e-4, and the
   stage chain's charge seemed not to close by 5 to 20 uA.

   The charge bookkeeping is sound. A charge meter (the supply current fed into a 1 F capacitor,
   so that the simulator integrates it with its own method) agrees with the average of the
   sampled supply current within 0.1 % under trapezoidal integration and within 1.4 % under Gear.
   The kit's cap_mim_m3_1 is a plain linear capacitance, so the floating middles of the series
   pairs and of the level-shifter coupling pairs keep their charge. Driven alone by periodic
   sources, a precharge switch (drain and source swapping every cycle) and a stage-3 capacitor
   pair with its floating middle each created less than 0.1 fA of net charge, trapezoidal at 1 ns
   and Gear at 0.2 ns. A junction diode has two terminals and cannot create charge. With the
   stages on their own metered supply and return, the current into the chain less the returns and
   the load (the balance below) is 0 to 6 uA near the reference. That is about the charge which the load and pump capacitors gain while the
   output still rises by 0.12 to 0.14 V per us.

   The spread follows the maximum step and does not shrink with it. Runs at 1 and 0.1 ns fall
   within 16 mV and between 286 and 307 uW. Steps of 0.2 and 0.5 ns give 8 to 17 % more supply
   power and 30 to 60 mV less output, and 0.05 ns gives 404 uW and 6.47 V with the output still
   rising by 0.3 V per us, so even the start-up moves. Neither reltol 1e-4 nor trtol 1 moves the
   0.5 ns run. In the 1 and 0.1 ns runs the balance matches, within 5 uA, the charge that the
   load and pump capacitors gain over the window (about 4.5 uA from the drift of vout, n1, n2 and
   the pump nodes). In the 0.05, 0.2 and 0.5 ns runs it exceeds that by about 9 to 21 uA, so
   charge is created or lost in those runs although each device alone conserves it. The cause is not found.
   Turning device bypass off (bypass = 0) left the 0.5 ns run unchanged to the last digit.

   The load and stress testbenches integrate trapezoidally with a 1 ns maximum step, reltol 1e-3
   and trtol 1, which lands within 2 mV and 3 % of the 0.1 ns, reltol 1e-4 run. That is a choice
   among runs that agree, not a converged setting, and every figure of supply power and efficiency
   still carries the spread above.

   The table comes from a debug copy of the load testbench (stages on their own supply and
   return, charge meters, schematic) at tt and 20 uA, stopped at 4 us and read from 3 to 4 us,
   so the output is still rising and the figures compare the same transient, not the settled
   pump. CPU seconds are of one run on the shared machine, with up to ten simulations on eight
   cores, about three times those of an idle machine.

   .. list-table::
      :header-rows: 1

      * - Method
        - Maximum step (ns)
        - reltol
        - trtol
        - vout_v (V)
        - supply_uw (uW)
        - Balance (uA)
        - CPU (s)
      * - trapezoidal
        - 1
        - 1e-3
        - 7
        - 6.664
        - 285.6
        - -0.1
        - 133
      * - trapezoidal
        - 0.5
        - 1e-3
        - 7
        - 6.609
        - 348.7
        - 25.8
        - 133
      * - trapezoidal
        - 0.2
        - 1e-3
        - 7
        - 6.625
        - 323.6
        - 13.8
        - 196
      * - trapezoidal
        - 0.1
        - 1e-3
        - 7
        - 6.658
        - 289.6
        - 4.0
        - 301
      * - trapezoidal
        - 0.05
        - 1e-3
        - 7
        - 6.473
        - 404.3
        - 32.2
        - 569
      * - trapezoidal
        - 1
        - 1e-4
        - 7
        - 6.648
        - 296.7
        - 4.3
        - 390
      * - trapezoidal
        - 0.5
        - 1e-4
        - 7
        - 6.611
        - 346.6
        - 25.2
        - 387
      * - trapezoidal
        - 0.1
        - 1e-4
        - 7
        - 6.653
        - 297.6
        - 6.5
        - 512
      * - trapezoidal
        - 1
        - 1e-3
        - 1
        - 6.655
        - 288.6
        - 1.1
        - 285
      * - trapezoidal
        - 0.5
        - 1e-3
        - 1
        - 6.611
        - 346.6
        - 25.1
        - 370
      * - Gear
        - 1
        - 1e-3
        - 7
        - 6.648
        - 306.5
        - 9.2
        - 225
      * - Gear
        - 0.2
        - 1e-3
        - 7
        - 6.590
        - 347.6
        - 21.2
        - 287

   Cells not run: Gear at 0.05, 0.1 and 0.5 ns, reltol 1e-4 at 0.05 and 0.2 ns and with Gear, and
   trtol 1 below 0.5 ns. At sf only two runs were made, because one sf run of 12 us costs 8 to 15
   minutes of CPU on the shared machine. The debug copy (trapezoidal, 1 ns, reltol 1e-3, trtol 7)
   read 4.98 V, 336 uW and a balance of 37 uA over 11 to 12 us with the output still rising by
   0.29 V. The load testbench at the chosen settings read 5.52 V over the same microsecond, still
   rising by 0.22 V, and refused the figure. The sf start-up is limited by the one-step gate drive
   of stages 2 and 3 and moves by 0.54 V with trtol alone, so no sf figure at 12 us is settled.
   Run to 16 us at the chosen settings, the debug copy reached 5.82 V at sf and moved by less than
   0.1 mV over its last microsecond, at a cost of 1241 CPU seconds.
Output read on a ramp at sf
   At sf the output of the load testbench still rose by 4 % per microsecond at 12 us, and the
   output, settling and ripple were read on that ramp. The load testbench now compares the
   output averaged over the first and last clock period of its last microsecond and prints an
   error and no figure when they differ by more than 1 % of the output. Settling is still measured
   from clock start.

No current to read at the top cell's supply pin
   The clock generator, drivers and stages shared the one VDD pin of the top cell, and ngspice
   reports no current at a node inside a subcircuit, so the supply power could not be split. The
   clock generator and drivers are now fed through rstrap_logic, a 1 ohm resistor standing for
   the estimated 20 squares of metal4 of their supply strap, and the load testbench reads its
   current. At tt the drivers and clock generator drew 222 uW and the stages 41 uW of 263 uW (load
   testbench, tt, schematic). The drivers' share contains the charge that the plates move into the
   pump capacitors, which is most of the power the pump delivers.
