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
   the plate reached 10 %. The first order was kept and the node was given a 2.5/1.2 MOS capacitor
   of about 25 fF, which holds it inside the rails with the window figures unchanged. The two PMOS
   were later swapped with the capacitor in place (see the note on the enable NOR output).

Clock generator squaring node dips below ground
   The fast falling edge of the ramp node reached the long 0.42/1.2 squaring inverter, whose
   channel charge and gate overlap pulled its output 0.58 V below ground for a few hundred
   picoseconds every cycle (stress testbench, tt, -40 C, 20 uA). A capacitor on that node would
   have slowed the undelayed phase edge and eaten the non-overlap gap. Each side of the squaring
   inverter is now a 0.42/0.15 switch at the rail in series with a 0.42/1.05 limiter whose gate is
   tied to the other rail, with the limiter at the output. The short switch hands little charge to
   the output, and the stack still limits the crowbar current of the slow ramp. A 0.84/1.2 MOS
   capacitor on the ramp node replaces the gate load of the long devices, which keeps the delay.
   In the clock generator testbench (schematic) the largest forward bias of any clock generator
   junction over two steady cycles is now 0.16 V at tt (27 and -40 C), 0.12 V at slow, 0.18 V at
   fast, 0.14 V at sf and 0.11 V at fs, on the NAND and ramp nodes. The both-high gaps are
   1.53 / 1.49 ns at tt (1.49 / 1.51 ns before), 2.88 / 2.87 ns at slow, 0.98 / 1.00 ns at fast,
   2.38 / 2.37 ns at sf and 2.33 / 2.30 ns at fs, and the generator's supply at tt rose from 5.5
   to 6.3 uW. In the stress testbench (tt, -40 C, 20 uA) the worst steady junction is no longer in
   the clock generator (see the next note).

Enable NOR output dips below ground in the whole pump
   With the squaring node mended, the stress testbench (tt, -40 C, 20 uA, schematic) found the
   worst steady forward bias at the drain of the q-gated NMOS of the enable NOR in the driver of
   plate b2, 0.48 V, against 0.3 V. The same node in the driver of plate a2 fell about 0.49 V under
   ground at start-up and put 2.29 V across drain and body of the plate-gated PMOS. In the whole
   pump the pump node floats while its plate falls, so the plate sees little more than its own
   parasitic and falls in about 0.5 ns, against about 5 ns in the driver testbench with a 1 nF
   pump node behind it. The long 0.42/3 plate-gated PMOS drove the NOR output directly, and at that
   edge half of its channel charge is taken from the output before the channel can fill from the
   source. With the fast plate fall reproduced in the driver testbench (0.5 pF pump node, tt,
   -40 C) the output fell 0.36 V under ground. A PMOS with its gate at VSS between the long device
   and the output kept the output at -0.13 V but took the whole charge onto the node between them,
   which fell to -3.7 V. The long PMOS now sits at VDD and the q-gated PMOS at the output, so the
   charge lands on the node that already carries the 25 fF MOS capacitor, and the output sees only
   the short q-gated device, whose gate is still at that edge.

   In the stress testbench (tt, -40 C, 20 uA, schematic) the NOR output of every driver now stays
   above -0.21 V and the node between the PMOS between 0.88 and 1.97 V after the first
   microsecond. The worst steady forward bias of the run, 0.43 V, is now at the stage 1 precharge
   switch, and the largest voltage on a core device, 2.07 V, is in the clock generator. The
   remaining -0.21 V comes from the gate overlap of the 2 um plate-gated NMOS. The window opens
   later because the 25 fF node is charged before the output rises. The driver testbench
   (schematic, no mismatch samples) gives these window figures, with the plate edges unchanged:

   ======  ===================  ===================  ==========================
   Corner  Opens, before (ns)   Opens, now (ns)      Closes, before / now (ns)
   ======  ===================  ===================  ==========================
   tt      1.70                 3.39                 3.44 / 3.46
   slow    3.93                 5.79                 4.53 / 4.55
   fast    0.59                 2.90                 3.05 / 3.07
   sf      3.53                 5.38                 4.01 / 4.02
   fs      2.97                 5.16                 3.81 / 3.83
   ======  ===================  ===================  ==========================

   The window is 12.4 ns long at tt (14.1 ns before) and 7.3 ns at slow, and the driver's own
   supply at tt rose from 6.3 to 7.3 uW, because the 25 fF node now swings by about 1 V every
   cycle. The load testbench has not been rerun with this driver, and the stress testbench has been
   run at tt, -40 C, 20 uA only.

Core devices see more than the kit's 1.95 V
   The stress testbench prints core_v, the largest voltage across any terminal pair of any 01v8
   device over the whole run. The kit's models of those devices reach 1.95 V, and no row judges
   the figure. On the schematic it was 2.29 V at tt (-40 C, 20 uA), 2.47 V at fast (-40 C, no load)
   and 2.97 V at fast (125 C, no load). At tt and at fast, -40 C, it was the enable NOR output of a
   driver under ground at start-up (previous note). With that mended it is 2.07 V at tt (-40 C,
   20 uA), across gate and drain of the ramp NMOS of the clock generator, and the fast runs have
   not been repeated. At fast, 125 C, it was the node between the starved delay NMOS of the driver
   of plate b2 and its limiter, which rose to about 1.84 V every cycle and once, at 5.58 us, to
   2.97 V for a few nanoseconds. That spike is not explained yet.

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
   At tt and 20 uA the whole pump settles to a different periodic state for each choice of
   maximum step and integration method, with the same netlist. Supply power came out between
   223 and 379 uW and efficiency between 37 and 61 % over trapezoidal and Gear integration,
   maximum steps of 0.1 to 1 ns, reltol down to 1e-4 and vntol down to 1e-9. A run continued from
   another run's final state drifts to its own step's state, so the spread is numerical and not a
   second operating point of the circuit. In every run the stage chain takes 5 to 20 uA more or
   less from VDD than the load and the reference returns draw, which is the size of the spread,
   and the pump node of stage 1 dips by a different amount below VDD when its plate falls. Widening
   the non-overlap gap to 4.3 ns and changing the kit's channel-charge partition did not remove
   it. The cause is not found. The load testbench uses the trapezoidal method with a 1 ns maximum
   step, whose results at tt fell between 253 and 285 uW over six runs with different tolerances.
   Every figure of supply power and efficiency carries this uncertainty until the cause is found.
