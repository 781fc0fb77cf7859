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

   Two causes were later found at that node, each in a debug copy of the stress deck (fast, 125 C,
   20 uA, 0.6 us, schematic, commit 856606a). In steady state the spike is the ringing of the
   trapezoidal integration over one 1 ns step: at the first q rise the node read 0.65, 2.61 and
   1.02 V on three points in a row, while Gear at 1 ns and both methods at 0.05 ns gave 1.06 V at
   most. At power-up the node rises to 2.5 to 2.65 V in every setting, while VDD ramps through
   0.78 V at 4 ns. One 0.42/5 nfet_01v8 alone, gate ramped in 10 ns and drain left on the junction
   of a second device, gives 2.57 V the same way, with or without an operating point first. The
   likely reading is that the quasi-static model draws the forming channel's charge from each
   terminal in a fixed share, and the stack node has only junction capacitance to give it. A 5 um
   channel does not form within a few nanoseconds on silicon, so the figure is more likely a limit
   of the model than of the circuit. It is stated with the core_v figure and not mended.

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
   The switched well follows its pump node through the well switch to the node until the window
   opens, and at 20 uA the node sits about 0.11 V under the input once its plate has fallen. When
   the window opens, the fall of the precharge gate then kicks the well a further 0.14 V down
   through the gate-to-body capacitance of the precharge switch, after the well switch to the node
   has turned off. The in-to-well forward bias was 0.245 V in the stage testbench (tt, stage 1,
   schematic). A 6 fF MIM capacitor from the level-shifted enable to the well (1.6 um square) now
   lifts the well on the rise of the enable, just before the gate falls, by about as much as the
   gate then takes off it. With the 36 um precharge switch the bias falls from 0.261 to 0.141 V in
   the same stage testbench. The rest is the dip of the pump node itself, which the well follows
   before the window opens. In the whole pump at tt the VDD-to-well bias of stage 1 fell from 0.250
   to 0.177 V over 11 to 12 us (load testbench, tt, schematic, with the stage nodes saved).

Pump node ran ahead of its well at the plate rise
   In the same whole-pump runs the stage-1 pump node rose up to 0.44 V above its switched well on
   every rising plate edge (0.50 V with the 36 um switch), because the 2 um well switch to the node
   cannot follow an edge of about 1 V in 0.25 ns. The stage testbench drives its plates through 300
   ohm with 3 ns edges and shows only 0.15 V. The follow capacitor of the next note mends it.

Switched well carried over the plate rise by a follow capacitor
   In the stress testbench the forward bias in steady state was 0.58 V at fast, -40 C, 20 uA and
   0.48 V at tt, -40 C, 20 uA. The junction is the drain of the precharge switch, the p+ pump
   node in its own switched well, and the same bias stands on the sources of the well switch to
   the node and of the gate pull-up. It peaks on every rising plate edge in all three stages. While
   the plate rises the pump node floats, so the driver lifts it by a full step in 0.2 ns at fast
   and 0.4 ns at tt. The well switch to the node is already on, because the window closed about
   3 ns earlier, so the timing of ga and eap is not the cause. The 2 um switch cannot charge the
   well's own capacitance at that rate. Most of that capacitance is the source junction of the
   precharge switch, held at the input, the well to substrate junction and the balance capacitor,
   held at eap, which do not move with the node. A copy of the stage testbench with 0.2 to 0.4 ns
   plate edges came close to the whole pump, with 0.45 V at tt, -40 C and 0.62 V at fast, -40 C
   (stage 1).

   A 0.13 pF MIM capacitor from each switched well to its own pump node (8 um square, top plate on
   the well) now carries the well along with the edge, and the well switch to the node only has to
   finish the remainder. On the fall of the plate it pulls the well no further under the input
   than the well switch to the node already did, and the balance capacitor is kept. Other fixes
   were tried in the same copy of the stage testbench and not kept. A 4 um and an 8 um well switch
   to the node gave 0.30 and 0.20 V at tt, -40 C, but the larger gate on eap let the fall of the
   pump node kick eap 0.29 V under its reference. Without the balance capacitor the follow
   capacitor left the in-to-well bias of stage 2 at 0.28 V against 0.22 V with it (stress
   testbench, tt, -40 C, 20 uA), because nothing then lifts the well before the window opens. A
   12 um follow capacitor dragged the well 0.26 V under the substrate at start-up (slow, stage
   3), where the pump node starts below ground, and both 10 and 12 um stalled the stage testbench
   at stage 3 (fast, -40 C).

   The stress testbench gives these figures (schematic, 20 uA and -40 C unless the row names
   otherwise). Pump node is the worst pump node to well bias over both paths, input is the
   worst input to well bias, and the last column is the worst steady junction of the whole pump.

   ===========  =========  ========================  ========================  ==================
   Corner       Follow     Pump node, stage 1 / 2 /  Input, stage 1 / 2 / 3    Whole pump (V)
                capacitor  3 (V)                     (V)
   ===========  =========  ========================  ========================  ==================
   tt           without    0.48 / 0.46 / 0.43        0.16 / 0.25 / 0.21        0.48
   tt           with       0.23 / 0.21 / 0.19        0.09 / 0.22 / 0.17        0.28, driver
   fast         without    0.58 / 0.56 / 0.51        0.19 / 0.21 / 0.20        0.58
   fast         with       0.24 / 0.22 / 0.20        0.08 / 0.17 / 0.14        0.36, latch
   fast, 125 C  with       0.24 / 0.23 / 0.23        0.07 / 0.20 / 0.18        0.30, latch
   fast, 0 uA   with       0.24 / 0.22 / 0.20        0.08 / 0.08 / 0.07        0.37, latch
   slow         with       0.23 / 0.21 / 0.18        0.12 / 0.25 / 0.20        0.35, driver
   sf           with       0.20 / 0.16 / 0.13        0.14 / 0.28 / 0.19        0.33, driver
   fs           with       0.24 / 0.22 / 0.21        0.11 / 0.23 / 0.23        0.32, latch
   ===========  =========  ========================  ========================  ==================

   The rows without the capacitor come from signoff sim of the stress testbench on commit 928e3a3,
   and the rows with it from signoff sim on commit e9012cc, which added it. The other corners were not
   run without it. With the capacitor every switched-well junction stays under 0.3 V, and the
   largest is now the input to well bias of stage 2 at sf, the droop of the pump node under its
   input before the window opens. The worst junctions of the whole pump have moved to the
   level-shifter latches (the reference to eap junction of the stage-3 hold NMOS, 0.33 V at fast,
   -40 C before the change and 0.36 V after it) and to the gate logic of the drivers, which the
   pump node's edge had hidden. The balance capacitor couples the fall of the well into eap, so a
   follow capacitor without it gave 0.24 V on that latch junction at fast, -40 C, but 0.28 V on
   the input to well junction at tt. A 3 fF balance capacitor gave 0.28 V on the latch junction at
   fast, -40 C, but 0.30 V from the input into the stage-2 well at sf (debug copies of the stress
   testbench, 20 uA, schematic), so the balance capacitor stays at 6 fF.

   The stage testbench, whose 3 ns plate edges never showed the lag, still gives 0.14 V of steady
   forward bias at tt, with the same step and reverse charge. The bottom plate of the follow
   capacitor (3 fF, estimated) raised the top-plate parasitic of a pump node from 106.7 to
   110.4 fF (stage testbench, tt, stages 1 to 3, schematic). At fast and slow the stage testbench
   gives 0.16 and 0.22 V and runs to its end at every stage. At fast the precharge gate charge of
   stage 1 is 52.5 fF, against 52.4 fF before the change (a copy of the stage testbench), so that
   corner was already over the 50 fF budget that the tt figure meets. The load testbench at tt gives
   6.77 V, 1.83 us of settling, 10.2 mV of ripple, 286 uW and 47.4 % (schematic), against 6.78 V,
   1.83 us, 10.6 mV, 288 uW and 47.1 % in the CI run on commit e8c25b0. At sf it gives 5.89 V,
   4.94 us, 10.1 mV, 292 uW and 40.4 %, against 5.89 V, 5.96 us, 10.7 mV, 293 uW and 40.2 %.

Larger balance capacitors overshot at the window close
   At the close the enable falls about 0.5 ns before the gate rises, so the balance capacitor
   kicks the well down before the gate lifts it. With 10 fF and 20 fF the close, not the opening,
   set the forward bias, at 0.18 and 0.28 V (stage testbench, tt, stage 1, 28 um switch).

First switch sizing settled too slowly at slow
   With 18 um precharge and 12 um transfer switches the whole pump settled in 9.4 us at the slow
   corner. Start-up is current-limited there, because the one-step gate drive of stages 2 and 3
   falls to about the threshold while the 20 pF load charges, and at 40 uA the step collapsed to
   1.0 V. The switches are 28 um and 16 um.

Pump fell short at the sf crossing
   At sf (1.62 V, -40 C, low R and C) the whole pump gave 5.00 V still rising at 12 us, 9.86 us of
   settling, 64 mV of ripple and 30.3 % efficiency (load testbench, sf, schematic, 28 um precharge
   switches). Over 11 to 12 us the steps were 1.35, 1.23 and 0.79 V. The stage-3 pump node fell to
   0.88 V under n2 when its plate fell and ended its window 0.6 V short of n2, with 1.26 V of gate
   drive. The cause is the g5v0d10v5 PMOS, which the kit makes slower at sf than at ss. Its
   threshold magnitude rises by 80 mV at sf against 40 mV at ss, and its mobility falls by 10 %
   against 7 % (sw_vth0 and sw_u0 of the kit's continuous corner parameters), while the NMOS is
   fast at sf. The gate drive of stages 2 and 3 is the step of the stage below, and at -40 C a
   drive of 1.25 to 1.35 V leaves the precharge switch near threshold, where its current grows
   about exponentially with the drive and hardly with its drain voltage. The extra 40 mV of
   threshold therefore costs several times the current, a short step in one stage weakens the next,
   and the shortfall compounds up the chain. Start-up is current-limited: the output rose at about
   0.35 V/us for the whole run. The level shifters, the gate pull-down and the window were not the
   limit, because the precharge gate reached its reference within about 1 ns of the enable at every
   stage. At a fixed input of 1.30 V steps (stage testbench, sf, stage 3) a 40 um precharge switch
   raised the step by 47 mV, a 4 um pull-down by 11 mV and a 20 um transfer switch by 2 mV. At 40
   uA and stage 2 the 40 um switch held a step of 1.21 V where 28 um gave 0.91 V.

   The precharge switches are now 36 um, which keeps the precharge gate at 47 fF at tt (stage
   testbench, stage 1), under its 50 fF budget. A 40 um switch took 51.7 fF and gained only 50 mV
   of output and 0.1 us of settling at sf over 36 um (5.72 V and 9.44 us against 5.67 V and 9.56
   us, load testbench, sf, schematic, without the balance capacitor, which costs about 70 mV
   there). This is not enough. With the 1 ns step of the load testbench sf gives 5.57 V, but the
   output is still rising at 12 us and the settling figure of 9.66 us has almost no margin. With a
   0.2 ns maximum step the same deck gives 2.89 V at 12 us, rising at 0.1 V/us, where the 28 um
   switches gave 2.49 V (load testbench, sf, schematic). At that step the stage-2 pump node stays
   about 1.4 V under n1 through its window at 3.5 us. The crossing needs several times the switch
   current at one step of drive, which a wider switch cannot give within the gate budget, so sf
   stays open. At tt the 36 um switches and the balance capacitors moved supply power from 270 to
   305 uW and efficiency from 49.7 to 43.6 % (load testbench, tt, schematic, 1 ns step), inside the
   limits, though the spread of that figure with the simulator step is of the same size (Whole
   pump, Supply power depends on the simulator step). This was the first of three attempts at sf.

Wider switches and a longer window hardly moved sf
   The second attempt at sf began from the start-up itself. In a debug copy of the load testbench
   (sf, schematic, 1 ns step, stopped at 4 us) stage 3 does not pump for the first 4 us, because
   its gate drive n2 - n1 stays under about 1.1 V. Its start-up diode carries the 20 uA load and
   the charge of the 20 pF from n2, so the output sits about 1.05 V under n2, and stage 2 must
   carry all of it with a gate drive of n1 - VDD, 1.1 to 1.3 V. The output then rises only by what
   stage 2 can deliver beyond the load. Wider switches and a faster enable NOR were tried in the
   same debug copy:

   ==================================================  ==============  ==============  =============
   Change                                              Output at 4 us  Rise over 3 to  n2 - n1 at
                                                       (V)             4 us (V)        4 us (V)
   ==================================================  ==============  ==============  =============
   none (36 um precharge, 16 um transfer switches)     2.58            0.38            0.71
   48 um precharge switches                            2.79            0.43            0.91
   24 um transfer switches                             2.98            0.47            1.04
   32 um transfer switches                             2.90            0.46            0.99
   48 um precharge and 24 um transfer switches         2.88            0.44            0.97
   24 um transfer, enable NOR 0.84/3 and 2.7 um pfet   3.08            0.51            1.08
   ==================================================  ==============  ==============  =============

   The last row widens the plate-gated PMOS of the enable NOR and the enable's output PMOS, which
   lengthened the stage-2 window from 13.8 to 14.6 ns. No change raised the rise by more than a
   third, and the gain did not follow the size, which is the near-threshold sensitivity of this
   start-up. The 48 um switch moved the stage-2 pump node only 7 % further per window (0.172
   against 0.161 V) for 33 % more width.

   The cause is the source of the stage-2 precharge switch. While stage 2 precharges, n1 is the
   stage-1 pump node seen through its transfer switch, and that node's 5 pF gives up the charge
   that the 5 pF stage-2 node takes. At 3.5 us the stage-1 node fell from 3.11 to 2.98 V while the
   stage-2 node rose by 0.16 V, and most of that rise came in the first 4 ns of the window. The
   drive n1 - VDD falls with the stage-1 node, and near threshold a wider switch or a longer
   window only moves the point where the current stops by a few millivolts of drive. None of these
   changes was kept, so the precharge gate budget and the top-plate parasitic are unchanged.

Stage 1 at 10 pF a path mended sf
   The third attempt gives each stage-1 path two of the 5 pF capacitors in parallel, so the
   stage-1 node droops half as far while stage 2 precharges. The wire estimates of the stage-1
   bottom plates and pump nodes were raised to those of stage 3 (85 and 25 fF), whose capacitors
   have the same area. In the debug copy at 4 us the output reached 4.00 V, rising by 0.78 V over
   the last microsecond, and stage 3 was already pumping. The load testbench gives these figures
   (schematic, 1 ns step, 20 uA):

   ==============================  ==========  ==========  ========  ===========  ==============
   Corner                          Output (V)  Settling    Ripple    Supply (uW)  Efficiency (%)
                                               (us)        (mV)
   ==============================  ==========  ==========  ========  ===========  ==============
   sf, 5 pF                        refused
   sf, 10 pF                       5.89        6.19        11.2      297          39.7
   sf at 125 C, 5 pF               5.87
   sf at 125 C, 10 pF              5.94        2.66        9.2       269          44.1
   tt, 5 pF                        6.66        2.38        11.3      309          43.1
   tt, 10 pF                       6.74        1.81        10.4      321          42.0
   tt at 1.62 V, -40 C, 5 pF       5.89
   tt at 1.62 V, -40 C, 10 pF      5.98        3.54        10.7      288          41.5
   tt at 1.62 V, 125 C, 5 pF       5.86
   tt at 1.62 V, 125 C, 10 pF      5.94        2.24        10.2      322          36.8
   slow, 5 pF                      5.84        6.89        10.7      257          45.5
   slow, 10 pF                     5.93        4.74        10.8      265          44.7
   slow at 125 C, 5 pF             5.88
   slow at 125 C, 10 pF            5.93        2.63        9.7       239          49.6
   fs, 5 pF                        5.93        3.39        14.3      241          49.3
   fs, 10 pF                       6.01        2.48        12.2      246          48.8
   fs at 125 C, 5 pF               5.90
   fs at 125 C, 10 pF              5.96        1.93        14.0      266          44.9
   fast, 5 pF                      7.37        1.56        14.9      479          30.8
   fast, 10 pF                     7.46        1.23        16.2      490          30.5
   ==============================  ==========  ==========  ========  ===========  ==============

   The 5 pF rows come from the sign-off run on commit 65d333a, and the 10 pF rows from signoff sim
   of the load testbench on commit a8a9cd7, except fast with 10 pF, which is the debug copy run to
   12 us at the corner alone (1 ns step) and read over the same microsecond as the testbench, with
   the output power taken as the output voltage times 20 uA. Read on the ramp before the refusal,
   sf with 5 pF gave 5.57 V, 9.66 us and 39 mV. At tt supply power rose by 12 uW and efficiency fell by 1.1 points,
   which is inside the spread of that figure with the simulator step (Whole pump, Supply power
   depends on the simulator step). The stretch row at VDD 1.4 V is still refused at tt, with the
   output rising by 0.14 V over its last microsecond.

   The start-up at sf still depends on the simulator step. With a 0.2 ns maximum step the debug
   copy (sf, schematic, 12 us) gave 5.86 V over 11 to 12 us, 8.31 us of settling and 11.6 mV of
   ripple, with the output still rising by 30 mV over the last microsecond, where the 5 pF pump
   reached only 2.89 V at that step. The margin on settling is 1.7 us there, against 3.8 us at the
   testbench's 1 ns step.

   The pump capacitors grow from 60 to 70 pF of MIM, and the stage-1 drivers now drive 10 pF. The
   window rows of the driver testbench judge one 5 pF capacitor on a pump node held by 1 nF. A
   copy of that testbench with two capacitors and 150 fF of bottom plate (schematic, no mismatch
   samples) gives these figures:

   ======  ===============  ==========  ===========  ===========
   Corner  Plate fall (ns)  Opens (ns)  Closes (ns)  Window (ns)
   ======  ===============  ==========  ===========  ===========
   tt      10.07            2.85        3.80         7.41
   slow    10.02            5.91        5.07         1.67
   fast    10.84            1.88        3.39         8.63
   sf      8.55             5.60        4.49         4.10
   fs      9.71             5.14        4.18         4.19
   ======  ===============  ==========  ===========  ===========

   Both margins stay above 0 at every corner, but against the held node the plate falls in about
   10 ns (10 to 90 %) and the window at slow shrinks to 1.7 ns. In the whole pump the pump node
   floats while its plate falls, so the stage-1 plate falls within about 2 ns and rises in about
   3 ns, and the stage-1 window at sf was 14.0 ns against 14.1 ns with 5 pF (debug copy, 4 us).
   Wider output devices in the stage-1 drivers were not tried.

   That copy is now the driver_stage1 testbench, with 85 fF of bottom plate as the top cell
   estimates for stage 1, and its two margins are rows at every corner (window_open_stage1 and
   window_close_stage1). It gave 2.86, 5.91, 1.89, 5.60 and 5.14 ns of opening margin and 3.80,
   5.07, 3.39, 4.49 and 4.18 ns of closing margin at tt, slow, fast, sf and fs, and a window of
   1.70 ns at slow (signoff sim of the driver testbenches, schematic, no mismatch samples). It
   measures only the window, because the fixed supply windows of the single-capacitor testbench
   cut through the 10 ns plate edges at slow and sf.

Wider well switch to the input cost step at sf
   A 2 um well switch to the input lowered the stage-3 step at sf by 27 mV and raised the forward
   bias from 0.273 to 0.283 V (stage testbench, sf, stage 3 at 1.30 V steps). It stays 1 um.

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
   At tt and 20 uA the whole pump settles to a supply power that moves with the maximum step and
   does not converge down to 0.1 ns. The output converges far better. In steady state (12 us runs,
   read from 11 to 12 us, output slope under 2 mV/us) the output lies between 6.656 and 6.712 V over
   every setting run, within 19 mV between 1 and 0.2 ns, while supply power falls from 306 uW at 1
   ns to 288 uW at 0.2 ns and 263 uW at 0.1 ns. reltol 1e-4 moves neither figure by more than 4 uW
   or 3 mV, and Gear integration lands within 7 uW and 6 mV of trapezoidal at 1 ns.

   The figures come from a debug copy of the load testbench on the present schematic, with the
   stages on their own metered supply and return. Each meter is a current-controlled source into
   a 1 F capacitor, so the simulator integrates the charge with its own method. The balance is the
   current into the stage chain less its return and the load current. In steady state it must be
   zero, and it is 7.4 uA at 1 ns, 0.6 uA at 0.2 ns and -6.5 uA at 0.1 ns, so the integration
   creates charge at the coarse step and loses it at the fine one. The floating middles of the
   level-shifter coupling pairs drift by 3 mV/us at 1 ns and by 0.1 to 0.2 mV/us at the finer
   steps, which points at the same error. The kit's cap_mim_m3_1 is a linear capacitance, and
   each device driven alone by periodic sources conserves charge, so the error arises only in the
   whole circuit. Its cause is not found.

   The load and stress testbenches keep trapezoidal integration, a 1 ns maximum step and reltol
   1e-3. At 0.2 ns the balance closes within 1 uA, but the run costs 1.5 times as much, supply power
   still differs by 9 % from the 0.1 ns run, and no setting meets 20 mV, 3 % and 1 uA together.
   Supply power and efficiency at tt therefore carry about 10 % of uncertainty (the 306 uW of the
   1 ns run against a limit of 400 uW, and 43 % efficiency against 35 %), more than the 3 % the
   setting was meant to reach. In steady state the output agrees within 56 mV and the ripple
   within 2 mV over every setting run.

   On the extracted core the figure converges. The load testbench at tt, 20 uA, with the bypasses
   and the sequencer (signoff sim at maximum steps of 1, 0.2 and 0.05 ns, the run settling at
   4.25 us) gives 349.1, 346.6 and 346.1 uW and 38.26, 38.54 and 38.60 % efficiency, within 0.9 %
   of each other, with the output within 2.3 mV and the ripple within 0.12 mV. The wiring
   capacitance of the drawn nets gives the step control edges it can see, which the schematic's
   floating nodes lack. The signed-off figures are the 1 ns figures of the extracted core, and the
   open item on supply accuracy concerns the schematic alone.

   At sf the step does not matter by itself. There the start-up sits on the edge of the
   near-threshold gate drive described under the sf crossing, and a 0.1 V difference in n1 in the
   first microsecond changes the whole trajectory. The same 4 us debug run gave 2.41 V at 1 ns and
   at 0.1 ns with reltol 1e-4, 2.25 V at 0.5 ns, 2.76 V with a 5 ns bound, and 1.75 V at 0.2 ns,
   where stage 2 had not yet begun to pump (n2 equal to n1). The spread at sf is a margin problem of
   the circuit, not of the simulator.

   The steady runs below stop at 12 us and read the last microsecond. The 4 us runs read 3 to 4 us,
   while the output still rises by 0.1 to 0.17 V per us, so they compare one transient and not the
   settled pump. trtol is at its default of 7 throughout. CPU seconds are user time of one run on
   the shared machine with up to eight simulations on eight cores.

   Steady state, 12 us:

   .. list-table::
      :header-rows: 1

      * - Method
        - Maximum step (ns)
        - reltol
        - vout_v (V)
        - supply_uw (uW)
        - Balance (uA)
        - CPU (s)
      * - trapezoidal
        - 1
        - 1e-3
        - 6.662
        - 306.3
        - 7.4
        - 348
      * - trapezoidal
        - 0.2
        - 1e-3
        - 6.681
        - 287.8
        - 0.6
        - 536
      * - trapezoidal
        - 0.1
        - 1e-3
        - 6.712
        - 262.6
        - -6.5
        - 860
      * - trapezoidal
        - 1
        - 1e-4
        - 6.662
        - 308.8
        - 9.3
        - 1224
      * - trapezoidal
        - 0.2
        - 1e-4
        - 6.678
        - 292.1
        - 3.1
        - 1428
      * - Gear
        - 1
        - 1e-3
        - 6.656
        - 312.7
        - 9.4
        - 703

   Start-up, 4 us:

   .. list-table::
      :header-rows: 1

      * - Method
        - Maximum step (ns)
        - reltol
        - vout_v (V)
        - supply_uw (uW)
        - Balance (uA)
        - CPU (s)
      * - trapezoidal
        - 1
        - 1e-3
        - 6.592
        - 337.9
        - 12.6
        - 134
      * - trapezoidal
        - 0.5
        - 1e-3
        - 6.620
        - 339.2
        - 18.4
        - 146
      * - trapezoidal
        - 0.2
        - 1e-3
        - 6.616
        - 315.7
        - 4.9
        - 201
      * - trapezoidal
        - 0.1
        - 1e-3
        - 6.646
        - 290.1
        - -2.6
        - 300
      * - trapezoidal
        - 1
        - 1e-4
        - 6.586
        - 342.6
        - 14.9
        - 385
      * - trapezoidal
        - 0.5
        - 1e-4
        - 6.622
        - 334.5
        - 16.7
        - 400
      * - trapezoidal
        - 0.2
        - 1e-4
        - 6.609
        - 322.5
        - 7.9
        - 493
      * - trapezoidal
        - 0.1
        - 1e-4
        - 6.641
        - 295.2
        - -0.8
        - 554
      * - Gear
        - 1
        - 1e-3
        - 6.575
        - 351.5
        - 16.6
        - 244
      * - Gear
        - 0.5
        - 1e-3
        - 6.688
        - 293.0
        - 4.9
        - 255
      * - Gear
        - 0.2
        - 1e-3
        - 6.592
        - 338.8
        - 12.9
        - 244
      * - Gear
        - 0.1
        - 1e-3
        - 6.616
        - 296.3
        - -5.7
        - 309
      * - Gear
        - 1
        - 1e-4
        - 6.596
        - 340.1
        - 15.2
        - 590
      * - Gear
        - 0.5
        - 1e-4
        - 6.655
        - 308.3
        - 8.2
        - 614
      * - Gear
        - 0.2
        - 1e-4
        - 6.598
        - 335.9
        - 13.1
        - 642
      * - Gear
        - 0.1
        - 1e-4
        - 6.613
        - 304.4
        - -1.7
        - 596

Output read on a ramp at sf
   At sf the output of the load testbench still rose by 4 % per microsecond at 12 us, and the
   output, settling and ripple were read on that ramp. The load testbench now compares the
   output averaged over the first and last clock period of its last microsecond and prints an
   error and no figure when they differ by more than 1 % of the output. Settling is still measured
   from clock start.

Whole-pump runs went on long after settling
   Every load and stress run simulated 12 us, long enough for sf, although tt and fast settle in
   under 2 us. The 47 whole-pump runs of a sign-off took 326 CPU minutes and 41.7 minutes on 8 cores
   (CI run on commit e8c25b0), over the 200 CPU minutes and 30 minutes that CI may take. The load
   and stress testbenches now pause every half microsecond from 3 us and end the run once the
   output averaged over the last clock period differs from its average over the first period of
   the last microsecond by at most 0.2 %. A run that never settles goes on to 12 us, where the load
   testbench's 1 % refusal still applies. A run with EN falling inside it goes on to 4 us after
   the fall.

   For an output that settles exponentially with a time constant of 1 to 3 us, the 0.2 % stop leaves
   at most 0.3 to 0.7 % of the output still to come, 20 to 45 mV here. The same corners gave
   (load testbench, 20 uA, schematic, first the 12 us runs of the CI run on commit e8c25b0, then
   the settled stop on the same circuit):

   ======  ========  ============  ==============  =============  ===========
   Corner  Run (us)  Output (V)    Settling (us)   Ripple (mV)    Supply (uW)
   ======  ========  ============  ==============  =============  ===========
   tt      4.5       6.78 / 6.77   1.83 / 1.83     10.6 / 11.0    288 / 290
   slow    8.0       5.92 / 5.91   4.71 / 4.69     11.8 / 11.5    264 / 270
   fast    4.0       7.45 / 7.45   1.26 / 1.26     21.1 / 21.6    503 / 506
   sf      9.5       5.89 / 5.88   5.96 / 5.94     10.7 / 11.4    293 / 297
   fs      5.5       6.01 / 6.00   2.44 / 2.44     13.2 / 12.4    247 / 249
   ======  ========  ============  ==============  =============  ===========

   At 1.62 V the tt runs ended at 6.5 us (-40 C) and 5.5 us (125 C). The stress testbench at fast,
   -40 C ended at 3.5 us with no load and at 4.0 us with 20 uA. There it gave 4.67 V of gate stress,
   1.39 V of forward bias and 0.58 V in steady state at 20 uA, and 3.94 V across a MIM with no load,
   within 12 mV of the worst figures of the 12 us runs, which came from the same two cases.

   With the runs ending once settled, and the load and stress rows on the extracted core, the CI
   run on commit a418611 took 27.7 minutes and 208.5 CPU minutes on 8 cores, 4 % over the CPU
   budget. Its 47 whole-pump runs simulated 273.5 us in all. The stretch run at 1.4 V and the stop
   run take 12 us each, and at slow, sf and fs the corner's own rows and the 1.62 V, -40 C row of
   vout_worst repeat the same conditions in separate runs, 24 us together. The pause now comes
   every quarter microsecond, and EN falls at 5 us in the stop row instead of 8 us, so that run ends
   at 9 us. tt has settled by 4.5 us, so the stop case is unchanged. The CI run on commit e5b6705
   then took 26.3 minutes and 193.0 CPU minutes, inside both budgets, with 267 us of whole-pump
   simulation and the same figures as before within 0.4 mV of ripple and 0.01 V of output.

No current to read at the top cell's supply pin
   The clock generator, drivers and stages shared the one VDD pin of the top cell, and ngspice
   reports no current at a node inside a subcircuit, so the supply power could not be split. The
   clock generator and drivers are now fed through rstrap_logic, a 1 ohm resistor standing for
   the estimated 20 squares of metal4 of their supply strap, and the load testbench reads its
   current. At tt the drivers and clock generator drew 222 uW and the stages 41 uW of 263 uW (load
   testbench, tt, schematic, trtol 1, before the 36 um switches and the driver change). The
   drivers' share contains the charge that the plates move into the pump capacitors, which is
   most of the power the pump delivers.

Pump nodes stayed up after EN fell
   With both phases parked high on EN low, the pump nodes and n1 and n2 held their charge while the
   20 uA load emptied VOUT at about 1 V/us, and a stage-3 transfer drain forward-biased into the
   output well by 0.936 V (stress testbench, tt, 20 uA, EN falling at 8 us, schematic). The clock
   generator now parks both phases low. Every enable then rises, every precharge window opens, and
   both transfer switches of each stage conduct back from its output, so the chain empties towards
   VDD through switches whose gates sit on the stage's own nodes. Each transfer switch now sits in
   its own well at the higher of its pump node and the stage output.

   Parked low, the worst junction after EN fell was 0.89 V with the transfer wells still at the
   output and 0.84 V with them on selectors, then at the stage-3 start-up PMOS, whose source at n2
   leads VOUT once the load has emptied it (tt, 20 uA, EN falling at 8 us). At ff, 1.98 V, -40 C
   and no load it was 0.40 V. Putting the start-up PMOS on a selector as well moved the worst to the
   stage-3 latch (0.82 V) and raised the start-up gate stress at tt from 4.05 to 4.80 V, so that
   part was not kept. The latch wells need the reworked selectors of the node-order review before
   the stop row can hold. These three runs are the stop row's attempts 2 and 3 and a partial one.

   After EN falls the output drops quickly while the stages empty back, then the load alone
   discharges it (stress testbench, schematic, phases parked low, transfer wells on selectors, stage 1
   still at 5 pF a node; the CI run on commit e8c25b0 with 10 pF gave 6.77, 5.58, 4.16, 3.17 and
   1.30 V at tt):

   ============================  =======  ========  ========  ======  ======
   Case                          EN low   +100 ns   +1 us     +2 us   +4 us
   ============================  =======  ========  ========  ======  ======
   tt, 20 uA (V)                 6.70     5.56      4.16      3.16    1.30
   ff, 1.98 V, -40 C, 0 uA (V)   7.71     5.97      5.04      4.93    4.85
   ============================  =======  ========  ========  ======  ======

Node order at power-up and after EN fell
   The well plan of the stage needs ref <= in <= out at every instant. A debug copy of the stress
   testbench (fast, -40 C, 20 uA, schematic, circuit of commit e8c25b0, 1.5 us, EN high) gives the
   order that the start-up diodes and the first clock edges make:

   =========  =======  =======  =======  =======
   Time (ns)  VDD (V)  n1 (V)   n2 (V)   VOUT (V)
   =========  =======  =======  =======  =======
   4          0.78     0.06     0.03     0.00
   10         1.98     1.05     0.95     0.00
   21         1.98     1.87     1.38     0.29
   50         1.98     2.93     1.88     0.84
   100        1.98     3.14     2.13     1.07
   300        1.98     3.22     3.16     2.19
   500        1.98     3.32     4.22     3.22
   1000       1.98     3.52     4.66     5.54
   =========  =======  =======  =======  =======

   At t = 0+ every node is at 0 V and the diodes charge n1, n2 and VOUT about one threshold apart, so
   ref lies over in in stages 2 and 3 and in lies over out in every stage. At the first clock edges
   stage 1 lifts n1 over VDD within about 20 ns, but stage 2 cannot precharge before n1 - VDD passes
   a threshold, and while a stage charges the next one and the 20 pF its output lies under its input.
   n2 stays under n1 until about 0.3 us and VOUT under n2 until about 0.9 us. Each level shifter
   moves its latch output by about 0.9 VDD at every enable edge, and across rails that are inverted
   or narrower than that, the edge drives eap past both rails (1.39 V at the stage-3 latch in the
   sign-off run). In steady state each step is 1.4 to 1.9 V and the order holds. After EN falls, the
   parked phases empty each stage through its own switches only until each step is about one
   threshold, because the gates of stages 2 and 3 are referred to nodes that fall with the chain.
   The load then takes VOUT under n2, where the stage-3 start-up diode forward-biases.

   Two limits follow. Any start-up device that is a diode loses a threshold (0.7 to 1.2 V over the
   corners), more than the 0.3 V budget, so an order that holds from the first nanosecond needs a
   start-up switch whose gate is low at power-up and released once the stage pumps, in every stage,
   and level shifters that stay still until each stage has a full step. After EN falls, the gates
   that empty the chain must reach VSS once the chain is down, which is three and four steps under
   n2 and VOUT while it is still up.

   In both forms tried, each stage's start-up diode became a 4/0.5 bypass switch from in to out, in
   the same well at out. In the first form (A) the bypass gate started at VSS on a 50 fF series MIM pair and
   was released by a 0.42/2 PMOS from out with its gate at hv (VDD for stages 1 and 2, n1 for stage
   3), so every stage stayed bypassed until it could pump. In a debug copy of the stress testbench
   (fast, -40 C, 20 uA, 1.5 us, schematic) VOUT reached only 3.02 V at 1.5 us against 7.07 V,
   because the stage-1 bypass handed back to VDD what stage 1 pumped, and the stage-3 bypass could
   never release with VOUT held at n2 and n2 at n1. The stage-3 latch still forward-biased by
   1.30 V, since with ref equal to in the coupled edge has no room at all. A was not kept.

   The second form (B) parks the bypass instead. Its gate rests at out, held there by a 170 fF MIM to
   out and a 0.42/4 release PMOS from out with its gate at ref, so that while the pump runs the
   bypass is the former start-up diode. While both enables of the stage are high, which happens
   only while EN is low, two series 0.42/1 NMOS gated by ea and eb and a 0.42/0.5 cascode NMOS at hv
   pull the gate to VSS, and two diode-connected 1/0.5 PMOS from out keep it within about two
   thresholds of out while the chain is still high. The bypasses then empty the chain into VDD and
   carry the load from VDD with VDD of gate drive. The same parked gate sets both latches of the
   stage to a closed window (0.42/0.5 PMOS from eap and ebp to ref, and from eapb and ebpb to in, in
   the latch well) and ties both pump nodes to in (0.42/0.5 PMOS in wa and wb). Each node between
   the pull-down NMOS has a 14 fF MIM to VSS, and the well at out grows to 40 um2. The stage takes
   a port more, hv, the higher of ref and VDD (VDD for stages 1 and 2, n1 for stage 3), which the
   stage testbench sets alike.

   Four failures were met on the way, the first three in the debug copy (tt, 20 uA, EN falling at
   2 us, schematic). Without the ties, the latch outputs kept their charge once ref, in and out had
   met and stood 0.69 V over in. With the latches tied to an open window, ga followed the falling
   pump node under ref while the pull-down had no gate drive left, by 0.38 V (0.43 V at fast, -40 C,
   no load), which is why the window is closed and the pump nodes are tied. With three 0.42 um
   diodes and 0.42/0.5 pull-downs the bypass gate fell 5.25 V under out, and the two nodes of the
   pull-down stack fell 0.77 V under ground at the enable edges until each got its MIM. With a
   50 fF rest MIM and a 0.42/10 release, the load testbench at sf did not finish within its 30
   minutes. The gate starts at 0 V with every node and shares the MIM's charge with its own
   capacitance, so each bypass stayed partly on through the start-up (the stage-3 gate at 0.43 V
   with VOUT at 0.67 V, sf, 0.2 us, debug copy), and from about 0.7 us the simulator's step fell to
   1e-14 s. With 170 fF and 0.42/4 the debug copy ran 1.5 us of sf in 133 s against 54 s for the
   circuit before, with VOUT at 2.74 V against 2.14 V, and the load testbench completed.

   With form B the stop row is met: 0.237 V (stress testbench, tt, 20 uA, EN falling at 8 us,
   schematic, signoff sim), at the q-gated NMOS of a driver's enable NOR 4 ns after EN fell, against
   0.84 V before. The 50 fF form gave
   0.206 V in the same run, the output falling from 6.74 V to 4.72 V in 100 ns and to 1.74 V in
   1 us and holding 1.60 V with n1 at 1.75 V and n2 at 1.68 V at 12 us. That run at -40 C gave
   0.363 V, at the node between the two NAND NMOS of a driver's output stage, and at 125 C 0.285 V,
   in the NAND stack of the clock generator. Both nodes float when EN falls 2 ns after a rising
   phase edge and cuts the phase short, so they belong to those blocks and not to the stage, and the
   row judges tt at 27 C only. At fast, -40 C and no load (debug copy of the 50 fF form, EN falling
   at 2 us) every stage junction stays within 0.3 V after EN falls, and the clock generator's NAND
   stack reaches 0.389 V.

   The cases of the review were run on debug copies (tt, 20 uA, schematic). With EN falling at 4 us
   and rising at 6 us (50 fF form) no stage junction passes 0.3 V while EN is low (the clock
   generator's NAND stack reaches 0.317 V as EN falls), but the restart forward-biases by 1.07 V, at
   the stage-3 bypass source 31 ns after EN rose and then at the latches, as at power-up. With EN
   held low while the supply ramps (kept form, 3 us) the latches forward-bias by 1.09 V during the
   10 ns ramp, the stage-3 bypass source by 0.99 V at 70 ns while the bypasses charge the 20 pF,
   the stage-2 gate pull-up drain into its well by 0.66 V at 0.65 us and a stage-3 transfer drain
   by 0.54 V at 2.9 us.

   Form B leaves the start-up order as it was, and the other rows hold (signoff sim, schematic,
   before the follow capacitors and the 0.4 pF level-shifter pairs):

   ===============================  ==========  ==========  ==================================
   Figure                           Before      With it     Run
   ===============================  ==========  ==========  ==================================
   forward_v (V)                    1.39        1.27        stress, fast, -40 C, 20 uA
   forward_v (V)                                1.27        stress, fast, -40 C, no load
   forward_steady_v (V)             0.58        0.54        stress, fast, -40 C, 20 uA
   gate_v (V)                       4.67        4.49        stress, fast, -40 C, 20 uA
   gate_v (V)                                   4.51        stress, fast, -40 C, no load
   drain_v (V)                      3.98        5.10        stress, fast, -40 C, 20 uA
   drain_v (V)                                  5.22        stress, fast, -40 C, no load
   core_v (V)                       2.42        2.60        stress, fast, -40 C, 20 uA
   output, tt (V)                   6.78        6.75        load, tt, 20 uA
   settling, tt (us)                1.83        1.76        load, tt, 20 uA
   ripple, tt (mV)                  10.6        11.1        load, tt, 20 uA
   supply power, tt (uW)            288         305         load, tt, 20 uA
   efficiency, tt (%)               47.1        44.3        load, tt, 20 uA
   output, sf (V)                   5.89        5.90        load, sf, 20 uA
   settling, sf (us)                5.96        5.09        load, sf, 20 uA
   ripple, sf (mV)                  10.7        11.2        load, sf, 20 uA
   ===============================  ==========  ==========  ==================================

   The "before" column is the CI run on commit e8c25b0, except forward_v, forward_steady_v,
   drain_v and core_v at fast, which come from signoff sim of the stress testbench on the same
   circuit. The worst start-up junction is now the stage-3 bypass source at 29 ns, during the
   supply ramp, and the stage-3 latch at tt. drain_v now lies across the stage-2 pull-down cascode,
   whose drain follows n2 while its source sits near VDD less a threshold. The shift in supply
   power is inside the spread of that figure with the simulator step. The stage testbench (tt,
   stage 3) gives a step of 1.650 V, 0.0008 % reverse charge, 0.137 V steady forward bias, 44.7 fF of
   precharge gate charge and 105.1 fF on a pump node.

   The start-up needs the released start-up switches and held level shifters of the limits above,
   and the parked bypass is the part of them that acts after EN falls. Stress at slow, sf, fs and
   fast at 125 C was not run with form B.

   Form B is not in the circuit. It adds fifteen devices and a port to every stage, which the drawn
   core does not have yet, it costs 2.8 points of efficiency at tt on the schematic where the
   extracted core gives 39.3 % against the 35 % of the specification, and it was simulated only at
   tt and fast, -40 C, on the stage before the follow capacitors and the 0.4 pF level-shifter pairs.
   The stage keeps the start-up diode, and the stop row stays open until form B is drawn and run
   at every corner.

Lowest supply at which the pump starts
   The load testbench was run at 1.3, 1.4 and 1.5 V at each corner, with 20 uA and each corner's own
   temperature and passives (schematic, commit e8c25b0). The output over 11 to 12 us was:

   ======  ===========  ===========  ===========
   Corner  1.3 V (V)    1.4 V (V)    1.5 V (V)
   ======  ===========  ===========  ===========
   tt      0.05         4.16         5.44
   slow    0.00         0.00         3.58
   fast    4.27         4.99         5.48
   sf      0.00         0.03         2.50
   fs      0.00         0.05         5.05
   ======  ===========  ===========  ===========

   Below the start the output stays near ground, because the start-up diodes lose one threshold a
   stage and the 20 uA sink holds the output down. At the lowest supply that starts, the output was
   still rising at tt, slow and sf at 12 us, so those figures are not settled values. Lower supplies
   at fast were not run.

Series-pair middles have no DC path
   The middles of the stage-3 capacitor pairs and of the level-shifter coupling pairs touch only
   MIM capacitors, so on silicon their level is set by process charging and leakage, not by the
   circuit. make offsets runs the stress testbench at fast, -40 C, no load, with all eight such
   nodes started 1 V above and 1 V below their divided value (0 V at the all-zero start). The
   results below come from that target on the schematic with the 28 um precharge switches and the
   driver before its enable NOR change (commit b1fbd42).

   ========  ===========  ===========  ============  ====================
   Offset    mim_v (V)    gate_v (V)   drain_v (V)   forward_steady_v (V)
   ========  ===========  ===========  ============  ====================
   +1 V      3.89         4.57         4.09          0.58
   -1 V      3.89         4.56         4.07          0.57
   ========  ===========  ===========  ============  ====================

   Every MIM stays inside the kit's 5.0 V model range, and gate and drain stay inside 5.5 and
   10.5 V. The largest MIM voltage moves by less than 10 mV, because the middle node of a
   stage-3 pair takes the offset while the pair's bottom plate swings, and the largest voltage
   occurs across the lower capacitor when the plate is low. The forward bias is the open
   steady-state item at the stage-1 precharge switch, not a middle node.

Crossings
---------

The specification asks that each block's shortest testbench is run once outside CI at the
crossings its ranges allow before the corners count as closed. The crossings below are corners of
their own configuration beside the testbenches, which CI does not run, and make crossings runs the
clock generator and driver testbenches at each of them and the stage testbench at stages 1, 2 and
3. The sf and fs crossings keep the other settings of their locked corners.

================  =======  =======  ==========  =========
Crossing          Process  VDD (V)  Temp (C)    R and C
================  =======  =======  ==========  =========
fast_low_supply   ff       1.62     125         high
sf_hot            sf       1.62     125         low
fs_hot            fs       1.62     125         low
slow_high_rc      ss       1.62     -40         high
fast_low_rc       ff       1.98     125         low
================  =======  =======  ==========  =========

Every figure in the next table comes from one run of make crossings on commit fb5a7d9
(schematic, 25 runs, all completed). The stage figures are the worst of the three stages. The tt
column is given for comparison and comes from signoff sim of the same testbenches on the same
commit at tt (stage testbench at stages 1, 2 and 3).

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_low_supply
     - sf_hot
     - fs_hot
     - slow_high_rc
     - fast_low_rc
     - tt
     - Budget
     - Status
   * - clockgen, smaller both-high gap, gap_min_ns (ns)
     - 1.63
     - 1.90
     - 2.18
     - 2.87
     - 0.98
     - 1.49
     - 0.5 to 4
     - met
   * - clockgen, largest junction forward bias, steady (V)
     - 0.120
     - 0.117
     - 0.102
     - 0.117
     - 0.182
     - 0.158
     - at most 0.3
     - met
   * - driver, window_open_ns (ns)
     - 4.88
     - 4.64
     - 6.50
     - 5.85
     - 3.05
     - 3.39
     - above 0
     - met
   * - driver, window_close_ns (ns)
     - 4.27
     - 4.89
     - 4.88
     - 4.68
     - 3.00
     - 3.46
     - above 0
     - met
   * - stage, smallest step out - in at 20 uA (V)
     - 1.483
     - 1.451
     - 1.455
     - 1.476
     - 1.811
     - 1.651
     - at least 1.25
     - met
   * - stage, reverse charge (% of forward)
     - 0.050
     - 0.004
     - 0.071
     - under 0.001
     - 0.315
     - 0.001
     - under 10
     - met
   * - stage, largest junction forward bias, steady (V)
     - 0.145
     - 0.157
     - 0.152
     - 0.228
     - 0.154
     - 0.140
     - at most 0.3
     - met
   * - stage, largest junction forward bias, start-up (V)
     - 1.29
     - 1.28
     - 1.29
     - 1.46
     - 1.51
     - 1.44
     - at most 0.3
     - missed, as at tt
   * - stage, precharge gate charge per path, gate_ff (fF)
     - 49.4
     - 46.6
     - 49.2
     - 41.6
     - 52.4
     - 47.0
     - 50, for supply power at tt
     - recorded
   * - stage, top-plate parasitic per pump node, node_ff (fF)
     - 106.7
     - 103.2
     - 110.1
     - 107.9
     - 105.5
     - 106.7
     - at most 120
     - met

Every steady figure meets its budget at every crossing. The stage testbench fixes in and ref at
steps of 0.94 VDD less the load droop, so at 1.62 V the steps are measured on inputs 1.42 V
apart. The smallest step, 1.451 V, is at sf_hot, stage 2, and the largest steady forward bias,
0.228 V, at slow_high_rc, stage 2. The gap at fast_low_rc equals the gap at the locked fast corner
(0.98 ns), so the resistors and capacitors of the kit hardly move the clock generator.

The start-up forward bias exceeds 0.3 V at every crossing and at tt. In a copy of the stage
testbench that prints each junction (fast_low_rc and tt, stage 2) it is the drain of the gate
pull-down at ga against its p-well at ref, while in still rises from 0 V and ga follows it below
ref. It is the inverted node order of the open well-selector work, not an effect of the
crossings. The precharge gate charge reaches 52.4 fF at fast_low_rc, stage 1, over the 50 fF that
the plan sets for supply power at typical. It is recorded here and judged at tt only, where it is
47.0 fF.

Pump core drawing
-----------------

The three stages, their pump capacitors and transfer pairs are drawn as one cell, pump_core, by
layout/pump_core.py (gdstk). Every transistor is drawn by one function from a placement table
(kind, W, L, fingers and the nets of its drain, gate and source), so a device can be added to a
well without moving the rest. The devices of each path stand in one row, in wells from left to
right: the switched well (precharge switch, well switches, gate pull-up), the level-shifter
n-well at in, the isolated p-well at ref in its deep n-well (gate pull-down and level-shifter
NMOS), the start-up well at out (path a only, path b keeps the space empty) and the transfer
well. Path b is path a mirrored about the stage's centre line, except for the gate contact of
its transfer switch, which is on the other side so that the two cross-coupled gate wires do not
meet. Each contact column rises in metal 1 to its net's metal-2 track in the bank between the two
rows. The global nets (VSS, VDD, n1, n2, VOUT) run at the centre of the bank across all three
stages. The level-shifter and balance capacitors lie outside the rows, and the pump capacitors
outside them, with their top plates strapped in metal 4 to the pump-node track and their bottom
plates carried in metal 3 to the plate pins at the outer edges. The substrate is one net, VSS.

The kit's well diodes and the estimated bottom-plate loads (cmid, cbalance) left the stage and
transfer schematics, because the drawn wells and plates now carry them and LVS refuses elements
with no drawn device. The block testbenches therefore simulate the stage without them.

The figures below come from Magic's extraction of the drawn core (capacitance only) in one sign-off
run of the pump core configuration on commit 0ac8006, with the 0.4 pF level-shifter pairs and the
follow capacitors, which also ran DRC, LVS and the core testbench. The capacitance of each pump node excludes its coupling
to its own bottom plate (stage 3: the middle node of the series pair), which lies in parallel with
the pump capacitor and is 431.4 fF in stage 1, 212.4 fF in stage 2 and 427.5 fF in stage 3.

.. list-table::
   :header-rows: 1

   * - Figure
     - Stage 1
     - Stage 2
     - Stage 3
   * - pump node a / b, total (fF)
     - 58.2 / 57.8
     - 54.7 / 54.3
     - 55.2 / 54.8
   * - pump node a / b, to VSS (fF)
     - 20.9 / 21.7
     - 16.8 / 17.5
     - 17.2 / 17.9
   * - bottom plate a / b, to VSS (fF)
     - 79.2 / 79.2
     - 42.4 / 42.4
     - 73.2 / 73.2

The drawn core covers 86674 um2 (pump_core.area_um2 of the LVS check), with 23 ports matched, zero
errors in the kit's KLayout deck and in Magic, and 5181 fF of wiring capacitance. Before the follow
capacitors it had 5102 fF, and the pump nodes 47.6 / 47.4, 44.1 / 43.9 and 44.6 / 44.4 fF in total. Stage 3's middle nodes carry 82.6 fF to VSS each. With the 0.2 pF pairs the core
covered 83643 um2 with 4953 fF of wiring.

The load and stress rows of the pump's configuration run on the extracted core, which takes the
layout key there. The estimated wire loads of the top cell that the extraction now carries (pump
nodes, n1, n2, VOUT and the plates inside the core) were removed, and each plate keeps 10 fF for
its feed from the driver outside the core. The table compares single load runs on the schematic
and on the extraction (load testbench, tt at 1.8 V and 27 C, sf at 1.62 V and -40 C, 20 uA, both
with the 0.4 pF level-shifter pairs). CPU time is the user time of one ngspice thread. The sf run
on the extraction was not timed alone, and its figure is its wall time on a shared machine. The
sf figure on the schematic is that of the same deck with the 0.2 pF pairs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, schematic
     - tt, extracted
     - sf, schematic
     - sf, extracted
   * - output (V)
     - 6.79
     - 6.70
     - 5.97
     - 5.83
   * - settling to 90 % (us)
     - 1.76
     - 1.88
     - 4.71
     - 6.64
   * - ripple, peak to peak (mV)
     - 10.2
     - 9.3
     - 10.6
     - 10.0
   * - supply power (uW)
     - 279
     - 341
     - 228
     - 276
   * - logic strap / stages (uW)
     - 233 / 46
     - 289 / 52
     - 189 / 39
     - 234 / 43
   * - efficiency (%)
     - 48.8
     - 39.3
     - 52.4
     - 42.2
   * - run length / CPU time (us / s)
     - 4.5 / 129
     - 4.5 / 158
     - 8 / 247
     - 10.5 / about 365

The extra supply power lies almost wholly in the logic strap, 57 uW at tt. It was located in debug
copies of the extracted tt run (load testbench, 4.5 us, logic strap averaged over 3.45 to 4.45 us),
each with one group of the extracted wiring capacitors taken out. The strap draws 289 uW with all
of them and 198 uW with none, so the core's wiring costs 92 uW there, where the schematic's
estimated loads cost about 35 uW.

.. list-table::
   :header-rows: 1

   * - Wiring taken out
     - Capacitance (fF)
     - Logic strap (uW)
     - Change (uW)
   * - none
     -
     - 289.4
     -
   * - stage-3 capacitor middles to VSS
     - 165
     - 278.9
     - -10.5
   * - each plate to its own pump node or middle
     - 2148
     - 289.4
     - 0.0
   * - pump nodes to every net but their plates and middles
     - 268
     - 274.8
     - -14.6
   * - nets inside stages 2 and 3 (gate drives, latches, wells, ea_mid)
     - 664
     - 261.7
     - -27.7
   * - nets inside stage 1
     - 332
     - 280.1
     - -9.4
   * - all
     - 5102
     - 197.7
     - -91.7

The plates' own wiring to VSS (390 fF, about 25 uW) is what the schematic's plate estimates already
held. The rise comes from nets the schematic carried no wiring on. The capacitor middles of stage 3
swing with their plates. The nets inside each stage swing by one step every cycle and are charged
from in and ref, which in stages 2 and 3 are pumped nodes, so each of their femtofarads costs two
or three times its own switching power in the drivers. A zero-volt meter in each plate and enable
line showed the same in the charge the drivers push: 37 uW more into the plates and 9 uW more into
the enables, times VDD. Supply power of the whole pump carries about 10 % of uncertainty from the
simulator step (open items), which is far less than the rise.

A stress run on the extraction at fast, -40 C and 20 uA (stress testbench, extracted) gave at most
4.62 V on a gate, 3.95 V drain to source, 1.42 V of forward bias over the whole run and 0.67 V in
steady state, 3.88 V across one MIM capacitor and 2.29 V on a core device. With EN falling at 8 us
it gave 0.98 V of forward bias after the stop. Both conditions together took 830 s of CPU time.

First layout broke the latch-up and deep n-well spacing rules
   Magic reported the precharge switch more than 15 um from its well tap (LU.3), and the deep
   n-well 2.9 um from the level-shifter n-well (nwell.7, 4.5 um). The switched well now takes its
   tap straight after the precharge switch, and the deep n-well stands 5 um clear of its
   neighbours.

The core testbench ran every corner at 1.8 V
   signoff adds the corner's supply parameter after the deck, and the first deck ended in .end,
   so the deck's own vdd of 1.8 V held at every corner. The deck has no .end.

Stage-1 level shifter did not flip at slow on the extraction
   With the extracted core the output of the core testbench collapsed to about 1 V at slow (ss,
   1.62 V, -40 C), while the schematic reached 5.70 V in the same testbench and the extraction
   reached 6.58 V at tt and 7.32 V at fast (core testbench, 4 us from stage nodes set under their
   final levels, output averaged over the last 0.5 us, still rising at tt and fast). In stage 1 the
   edge of ea lifted eap by 1.15 V above its level before the edge, and eap then sank to 0.88 V at
   slow and to 0.33 V at fs within the 12 ns window before the sense inverter had taken eapb down,
   so the hold PMOS never restored eap and ga was not pulled to ref (debug copy of
   the core testbench, extracted, slow and fs, steps read in the last window before 1.5 us). The
   extracted wiring adds about 30 fF to eap (11 fF of it to VSS, which in stage 1 includes the ref
   p-well and its ring, and 9 fF to ea_mid, which helps) and 10 fF to eapb. Five drawings were
   tried: latch tracks side by side at the centre of the bank, apart in the bank, side by side at
   the edge beside the devices, at the edge with a ref track between eap and eapb, and that with
   the latch devices and level-shifter capacitors moved together. All failed the same way, with
   26 to 32 fF on eap. In debug copies of the slow run, removing only the extracted capacitors of
   eap, eapb and ea_mid gave 5.25 V, halving those of eap and eapb (ea_mid kept) gave 4.75 V and
   0.7 of them 2.92 V, and the schematic with 10 fF added to eap and 6 fF to eapb still gave
   5.45 V.

   The latch itself gives little to trade. The sense inverter's trip, where eapb equals eap with
   1.62 V between in and ref, is 0.75 V at slow, 0.62 V at sf and 0.88 V at fs (DC sweep of the
   sense inverter alone), and it moves by only 23 mV between a 1 um and a 0.42 um PMOS, because
   both devices are near threshold there. A hold inverter of 2 or 3 um length left stage 1 short at
   both slow and fs, and a 1 um sense NMOS mended slow but not fs (debug copies of the core
   testbench with the extracted netlist edited). The coupling pair was therefore raised from two
   0.2 pF to two 0.4 pF in series (14 um a side), in the stage schematic and in the drawing. The
   pair still splits the voltage between ea and eap equally. Because eap swings as far as ea once
   the latch has flipped, the pair's voltage hardly changes over a cycle, and the larger pair costs
   only the area and the bottom-plate parasitic of ea_mid (6.4 fF to VSS against 4.1 fF).

   In the stage testbench at tt (schematic, stages 1 to 3, each against the same deck with the
   0.2 pF pairs) the step stays at 1.657 V, the precharge gate charge at 47.0 fF and the
   top-plate parasitic at 88.2 fF. The load on ea rises from 16.3 to 19.1 fF, and the steady
   forward bias from 0.168 to 0.178 V. The start-up forward bias rises from 1.41 to 1.65 V in
   stage 2 and from 1.27 to 1.36 V in stage 3, and the start-up gate stress in stage 2 from 3.94
   to 4.03 V. Which junction carries the start-up rise was not traced. It belongs to the inverted
   node order at start-up that the well selectors must mend (open items, node order).

   On the new extraction the coupled step on eap is 1.32 V at slow, 1.31 V at sf and 1.32 V at fs,
   which is 76 %, 111 % and 50 % above the trip at each corner, and eapb falls to ref within the
   window at all three (debug copy of the core testbench, extracted). The smallest step that still
   flipped stage 1 at fs was 1.19 V, with 25 fF added to every eap of the new extraction, while a
   step of 1.19 V from 12 um capacitors and 10 fF more on eap in the earlier extraction took eapb
   only to 0.67 V. The step as
   drawn therefore lies 11 % above the smallest one that flips at fs, and the latch tolerates about
   25 fF more wire on eap. The extraction gives eap 40.1 fF now, 18.3 fF of it to ea_mid, which
   is coupling rather than load.

   With the 0.4 pF pairs the extracted core reaches 6.60 V at tt, 5.06 V at slow, 7.33 V at fast,
   4.73 V at sf and 5.81 V at fs in the core testbench (sign-off run of the pump core
   configuration, extracted), against 5.72 V at slow, 5.41 V at sf and 5.99 V at fs on the
   schematic (core testbench, schematic). The core testbench stops at 4 us while the output still
   rises at slow and sf, so the 0.13 V left at sf above the row's 4.6 V is not a settled figure.
   The whole pump at sf, which runs until the output has settled, reaches 5.83 V on the extraction
   (above).

Pump model
----------

pump/model.py holds the model and pump/stages.py the stage runs it is fitted to. Each stage is a
swing VDD/(1 + alpha) less the charge its pump capacitors pass times sqrt(R_ssl^2 + R_fsl^2), with
R_ssl = 1/(2fC) and R_fsl = rho/Vov(drive - Vt), where Vov is a smooth overdrive that turns
exponential under threshold and the drive of stages 2 and 3 is the step of the stage below. Stage 1
runs alone into a sink at 10 to 50 uA, with a transfer-sized PFET as a diode at 0.1 uA a square
for the threshold. Stages 2 and 3 run together into the 20 pF load over the same settled
staircase as the whole pump, fed at n1 by a stand-in for stage 1 as its run fitted it: the fitted
swing behind the fitted output resistance, with one 10 pF pump capacitor of a path behind the
whole fitted switch resistance. Each run drives its plates and enables from the clock generator and its
own two drivers, and parks the other stages with their plates low and their precharge windows
closed by one enable pulse. The model testbench then runs the whole pump over the staircase 20, 0,
10, 30 and 40 uA, each level held until the output moves by no more than 0.2 % over a microsecond,
and compares the settled output at each load.

Stage runs on a stiff source read every step high
   With stages 1, 2 and 3 each run alone at a stiff forced input and reference, the sum of the
   steps lay 20 mV over the whole pump at tt at no load and 90 mV over it at 40 uA (signoff sim of
   the first model testbench, tt, extracted core). The precharge window of a stage draws its whole
   half-period charge from the node below in about 12 ns, and on a stiff source that node does not
   fall. A forced node was then fed through the charge-transfer resistance of the stage below onto
   one of its pump capacitors. That left tt within 92 mV, but a two-dimensional grid of loads and
   drives on that source, with one threshold for all stages, still predicted 5.38 V at slow and
   40 uA where the whole pump gives 4.56 V.

The pump collapses at 40 uA at slow and sf
   At slow and 40 uA the whole pump settles at 4.54 V with steps of 1.45, 1.08 and 0.39 V
   (n1 3.07 V, n2 4.15 V), both from a cold start at 40 uA and after a step from 30 uA, the cold
   start still rising by about 0.1 % a microsecond at 16 us (debug copies of the whole pump at
   slow, extracted core, 24 us). The gate drive of stage 3 is then the 1.08 V step of stage 2,
   under the 1.12 V threshold of the switch diode, so stage 3 passes its charge in weak inversion.
   Stages 2 and 3 run together with n1 held at the pump's 3.07 V through 2.5 kohm onto 10 pF gave
   steps of 1.31 and 0.78 V and 5.16 V, so the collapse does not come from the level of n1. With
   2 kohm more between that capacitor and n1, standing for the transfer switch of stage 1 through
   which the pump node is seen inside the window, the same run gave 1.14 and 0.37 V and 4.50 V. How
   deep n1 falls inside the precharge window of stage 2 therefore decides whether stage 3 keeps
   pumping at 40 uA, and the stage runs use that stand-in and run stages 2 and 3 together.

A shared threshold put the knee at the wrong drive
   With the diode's threshold for all three stages the model gave 4.81 V at slow and 40 uA against
   4.56 V (signoff sim of the model testbench, slow, extracted core), because the collapse sits
   on the knee of the switch term. Stages 2 and 3, whose drive moves along their run, now fit
   their own threshold within 0.3 V of the diode's (1.35 and 1.07 V at slow against 1.12 V), which
   brought the model to within 82 mV at slow and 58 mV at sf from the same stage runs. At tt,
   fast and fs the drive of stages 2 and 3 hardly moves, so their threshold is not defined by the
   runs and sits at the edge of the search; it only matters where the model is taken to another
   supply.

What the model leaves out
   The model is fitted at each corner's own supply, temperature and clock, and solved as a chain
   of steady steps. It does not give settling, the start-up, EN low, any forward bias, or
   mismatch. The charge that stages 2 and 3 take for their gates and latches is folded into their
   resistance against the load, and reverse charge into alpha. The ripple is a line in the load
   fitted to the stage 2 and 3 run, whose stand-in for stage 1 carries no ripple of its own; at
   fast that run gives 21.5 mV at 20 uA where the whole pump gives 11.3 mV, while at the other
   corners the two agree within 1 mV. Taken to other supplies and clocks, the model scales the gate
   and driver charge with f VDD, and its error grows as the supply falls towards the knee, where a
   few millivolts of step decide whether stage 3 pumps at all.

Planted fault on a stage's transfer gate
   The fault transfer_gate ties the gate of the path-a transfer switch of stage 3 to VOUT, in the
   drawing and the schematic alike, so that switch opens only a threshold below a3 and nearly all
   of the stage's charge passes through path b. In the run of stages 2 and 3 the stage-3 step at
   20 uA falls from 1.30 V to 0.36 V at slow and 0.29 V at sf, and at 40 uA the stage stops pumping
   and its output falls under its input (signoff sim of the stages testbench on a faulted copy,
   extracted core). The fit of a stage therefore takes only the loads at which it still lifts its
   output, since the model does not describe a load carried by the start-up device, and the fitted
   step at 20 uA falls to 0.62 V at slow and 0.56 V at sf against the 1.25 V of the row stage_step,
   from 1.31 V clean (fault run of the CI run on commit bc1fe72). The model refitted from a faulty stage follows
   it, so its agreement with the transistors would hardly move, which is why the fault is aimed at
   the fitted step. A fault in stage 1 or 2 drags down the node above and collapses the stages over
   it as well, and was not kept. The fault now runs in the stage-run configuration, beside the
   pump's sign-off (the whole CI ran past its 2 hours, below).

Junction forward bias at every corner
-------------------------------------

The row forward_v holds the stress testbench's largest junction forward bias over start-up and
steady state at every corner, at 0 and 20 uA and at -40 and 125 C, on the runs of the gate and
drain rows, and the stop row now runs at every corner. Both miss at every corner (CI run on commit
185a7ea, extracted core). No node-order change is in this circuit, so the figures are those of the
circuit the earlier attempts left (node order at power-up and after EN fell, pump nodes stayed up
after EN fell).

======  ================  ================  ============
Corner  forward_v, -40 C  forward_v, 125 C  stop_forward
======  ================  ================  ============
tt      1.32 V            1.12 V            0.86 V
slow    1.25 V            1.07 V            0.98 V
fast    1.44 V            1.18 V            0.67 V
sf      1.26 V            1.07 V            0.99 V
fs      1.26 V            1.07 V            0.94 V
======  ================  ================  ============

forward_v is the worse of the two loads, which differ by at most 0.03 V. Every worst figure lies in
the stage-3 level-shifter latch, 57 to 166 ns after power-up for forward_v and 3.6 to 4 us after
EN fell for stop_forward, where the stop row runs at each corner's own temperature. In steady state
the worst junction is 0.35 V, in the gate logic of a driver (slow, -40 C, no load) and at the
stage-1 precharge drain (fast, -40 C). Both rows stand open with their three recorded attempts.


Node order kept by construction
-------------------------------

Each stage now has a bypass from in to out in place of its start-up diode, and a sequencer
(circuit/pump_sequencer.sp) holds or releases the stages. A held stage has its bypass on, both
plates and both enables low, its pump nodes tied to in and its level-shifter latch pinned to a
closed window. At power-up every stage is held, so n1, n2 and VOUT follow VDD through the bypasses.
After EN rises the sequencer releases stage 1, then stage 2 and stage 3, each from a timer of its
own (151 to 292 ns for stage 1 and 323 to 631 ns between stages over the five corners, sequencer
testbench, schematic), so that the stage below has built its step before the level shifter above
sees an edge. When EN falls every stage is held within 3 ns and the chain drains into VDD through
the three bypasses. The bypass gate is pulled to VSS by a cascoded NMOS, clamped by two diodes
from out while the chain is still high, and held at out by a keeper while the stage runs. The
keeper's gate is ref in stages 2 and 3 and hold1 in stage 1, so no keeper conducts once the chain
is at VDD.

The attempts below were made on the schematic with the stress testbench (EN falling once the output
has settled, 5 us more), first with ideal run gating in a debug copy of the top cell and the
stages released at 150, 500 and 850 ns, then with the sequencer and the gated drivers.

==========================================  ===========  ===========  ===========  ========
Attempt                                     forward_v    stop         stop_output  gate_v
==========================================  ===========  ===========  ===========  ========
bypass in the well at out (tt, 20 uA)       1.05 V       1.03 V                    4.72 V
with pins and ties (tt, 20 uA)              1.05 V       0.97 V                    4.62 V
selector well (tt, -40 C, 20 uA)            1.14 V       1.08 V       0.13 V       4.73 V
same, fast, -40 C, no load                  1.22 V       1.08 V       0.00 V       5.23 V
0.42/8 pull-down (tt, no load)              1.07 V       0.98 V       4.32 V       7.69 V
1/0.5 pull-down (fast, -40 C, no load)      1.22 V       0.54 V       0.00 V       5.91 V
clamp gated at VDD (fast, -40 C, no load)   1.41 V       1.04 V       0.00 V       6.09 V
clamp gated at hv (fast, -40 C, no load)    1.47 V       1.06 V       0.00 V       6.28 V
kept, with the sequencer (fast, -40 C)      1.13 V       1.08 V       0.00 V       5.20 V
kept, with the sequencer (fast, 125 C)      0.88 V       0.68 V       0.02 V       4.98 V
wider pull-down and bypass (fast, -40 C)    1.12 V       0.47 V       0.00 V       5.37 V
wider pull-down and bypass (fast, 125 C)    0.85 V       0.36 V       0.01 V       5.10 V
==========================================  ===========  ===========  ===========  ========

The CI run on commit 5e2e367 gives on the extracted core, worst over both loads:

======  ================  ================  ============  ===============  ===========
Corner  forward_v, -40 C  forward_v, 125 C  stop_forward  restart_forward  stop_output
======  ================  ================  ============  ===============  ===========
tt      1.13 V            0.90 V            0.43 V        1.03 V           0.04 V
slow    1.12 V            0.87 V            0.46 V        1.12 V           0.06 V
fast    1.15 V            0.90 V            0.47 V        0.91 V           0.03 V
sf      1.12 V            0.85 V            0.42 V        1.12 V           0.08 V
fs      1.13 V            0.86 V            0.76 V        1.12 V           0.04 V
======  ================  ================  ============  ===============  ===========

Every worst forward_v and restart_forward lies at a stage release, in the transfer-well selector of
stage 3 or the switched well of a stage, and the 125 C figures at the drop of the stage-2 bypass
while stage 1 charges the output. stop_forward is 0.29 to 0.47 V at every case but fs, -40 C, where
the stage-3 latch is left 0.76 V above n2 1.3 us after EN fell.

Held stages without ties forward-biased at release
   With the bypass alone, a held stage's pump nodes and switched wells stayed where the plates had
   left them while in rose with the stage below, and the precharge source forward-biased into its
   well by 1.05 V when stage 2 was released. Each pump node now has a 0.42/0.5 tie to in and each
   latch two 0.42/0.5 pins, all gated by the bypass gate.

The output lagged n2 through the bypass well
   With the bypass in the well at out, the source at n2 forward-biased by 0.98 V while stage 1
   charged the 20 pF output through the stage-2 and stage-3 bypasses. The bypass well now sits at
   the higher of in and out on a 1/0.5 selector pair.

A weak pull-down lost to the keeper
   A 0.42/8 pull-down was tried so that the clamp, not the pull-down, would set the bypass gate and
   the chain would fall slowly. The keeper won, the bypasses stayed off, the output held 4.32 V 5 us
   after EN fell, and the falling stage nodes put 7.69 V across a bypass gate.

Parked pump nodes were left high after EN fell
   With 0.42/0.5 ties, a stage-3 pump node parked at its high level stayed near 6 V while n2 and
   VOUT fell to 3 V, because its transfer switch was off with both pump nodes equal and only the
   tie could empty its 5 pF. Once VOUT had fallen the clamp let the bypass gate reach VSS, and the
   tie saw 5.42 V from gate to well (signoff run of the pump's configuration, fast, -40 C, no load,
   extracted core). With 2/0.5 ties the node follows in down first, and the worst gate in the same
   case on the schematic is 4.84 V.

A strong pull-down overwhelmed the clamp
   With a 1/0.5 pull-down and cascode the three stages fell together, and the stop figure fell to
   0.54 V, at the clock generator's NAND as EN fell. But the bypass gates reached VSS within 5 ns
   while VOUT was still at 7.1 V, 5.91 V from gate to drain.

A clamp gated at a supply
   A diode and a PMOS gated at VDD, and later at hv, were tried as a clamp that lets go once out is
   two thresholds over its gate, so that standby draws nothing and the high chain falls slowly.
   Gated at VDD the PMOS saw VOUT - VDD, 6.09 V, while the pump ran. Gated at hv with 4/0.5 devices
   the source-body bias of the lower device left it off, the stage-1 and stage-2 gates fell at once,
   and a stage-3 tie saw 6.28 V when stage 3 was released. The two-diode clamp was kept.

The chain fell unevenly after EN
   With 0.42 um pull-downs, the stage-3 keeper, whose gate sits at n1 two steps under VOUT, carried
   33 to 40 uA at fast, -40 C, about what the pull-down drew. The stage-3 bypass gate stalled about
   1.8 V under VOUT while the stage-1 and stage-2 gates reached VSS, so n1 and n2 fell within 5 to
   10 ns and left the stage-3 latch outputs and the stage-3 bypass well above their rails (0.97 V at
   tt and 1.08 V at fast, -40 C, no load). The saturated stage-3 bypass, with 4 V across it, drew
   about 90 uA of substrate current a device out of its small well. With the pull-down and its
   cascode 0.84 um wide every gate sits at its clamp, the output falls towards n2 first, and no
   pump-core junction passes 0.38 V after EN falls (schematic, stress testbench, fast, tt and slow
   at -40 C). Clamp diodes of 4/0.5 did as well but drew twice the standby current at ff, 125 C, and
   wider transfer-well selectors took only 0.02 to 0.03 V off the rest. The clamps are 2/0.5, so
   that they hold against the wider pull-down (the stage-3 tie saw 5.35 V from gate to drain with
   1/0.5 clamps).

The output sagged under VDD at sf with EN low
   With two 4/0.5 bypasses a stage, the output stood 1.14 V under VDD 5 us after EN fell at sf,
   -40 C, 20 uA, and 0.61 V at slow (signoff run of the pump's configuration on the extracted core,
   before the change).
   At 1.62 V and -40 C the bypass gate at VSS leaves the g5v0d10v5 PFET about 0.4 V of overdrive.
   Two 16/0.5 bypasses a stage bring it to 0.07 V at sf (schematic). Their gates are static while
   the pump runs, so they add no switching loss.

Start-up tried in a sandbox
   Five changes were tried on a copy of the schematic against the released-stage fault (fast, no
   load). Well switches to in, gated by the bypass gate and by the pump node, with 16/0.5 bypasses,
   removed the bypass drop at 125 C and the lag of a held stage's well, but left 1.11 V at the
   stage-3 release. Gating the well switch to the node by in instead of eap made the stage-1 wells
   lag more (1.14 V), a smaller follow capacitor gained nothing (1.12 V), wider well switches to in
   added coupling through their own gates (1.04 to 1.08 V), and a soft start of the plates over
   300 ns moved the drop later and opened a latch overshoot at release (1.12 to 1.20 V). The well
   follows its pump node almost one for one through the 0.15 ns plate fall, through the follow
   capacitor and the gate-to-body capacitance of the switches whose gate follows the node, and the
   stage below lifts n2 by about 0.8 V some 0.6 ns before the plate of stage 3 falls. A
   non-overlap between the plates of the two phases, so that a stage's window opens before the
   stage below pushes into its input, was not tried.

Held stages drew from n1 in the stage runs
   The stage runs of the model first parked stages 2 and 3 held, with their bypasses on. Their clamp
   diodes then carried about 11 uA from the pumped n1 into their pull-downs, the stage-1 step at 20 uA
   fell from 1.419 to 1.366 V at sf, the fitted stage step from 1.30 to 1.249 V, and at slow the
   model lost its operating point at 40 uA (signoff run of the pump's configuration, extracted core).
   A running pump holds a stage only for the few hundred nanoseconds of its release, so the stage
   runs now leave every stage released and park the idle ones by their plates alone.

The model kept up at 40 uA once the stages had ties
   With the bypasses, ties and pins in the stages, the whole pump at 40 uA fell to 4.24 V at sf and
   4.44 V at slow, against 4.42 and 4.56 V before, while the stage runs moved little, and the model
   missed by 214 mV at sf and 133 mV at slow (signoff run of the pump's configuration, extracted
   core). A collapsing stage-3 node swings more than a threshold over VOUT, where the 2/0.5 ties,
   gated at out, conduct back into n2, and n1 dips deeper inside the stage-2 window than the stand-in
   for stage 1 let it. The stand-in now puts its pump capacitor behind the whole fitted switch
   resistance instead of half of it, which took 90 mV off the stage runs' output at 40 uA at sf.

Sequencer timer node pulled to -10 V
   The first timers had a long limiter with its gate at VSS in series with a short switch. The node
   between them floated, and the limiter's channel charge pulled it to -10 V while the supply ramped.
   The 0.42/8 PMOS is now both the switch and the limit, with its drain on the timer capacitor, and
   the worst sequencer junction is 0.16 V (sequencer testbench, tt).

Runs rose during the supply ramp
   Each run was first a NOR followed by two inverters, whose high nodes lagged the ramp and let the
   runs rise by 0.3 V. Each run is now the NOR of its Schmitt trigger's output, which follows the
   supply from the start because its timer begins at 0 V, and no run rises above 0.05 V.

Gating the enable NOR shortened the stage-1 window
   A parallel NMOS on the NOR output and a series PMOS in its pull-up, both gated by run, opened the
   window 0.4 ns later and shortened the stage-1 window at slow from 1.70 to 1.21 ns (driver_stage1
   testbench). The gate now sits in the enable buffer, a NAND of the NOR output and run, and the
   series run NMOS of the starved first stage is 1.26 um wide. Every driver figure is within 4.3 %
   of its value before, and the stage-1 window at slow is 1.64 ns.

Tie too far from its well tap
   The first drawing put each pump-node tie at the end of the switched well, 15.5 um from the tap,
   and Magic reported 12 diffusions breaking the latch-up rule LU.3. The tie stands right after the
   precharge switch, ahead of the tap.

Supply ramp over 10 us
   make ramps runs the whole pump, with the extracted core, while the supply rises from 0 V over
   10 us, with EN held low and with EN following the supply, at tt and fast, at 0 and 20 uA (working
   tree of commit 5e2e367). forward_v is the worst junction over the whole run, and the standing
   figure the worst over its last microsecond. The target fails on ramp_forward at every case.

   ======  ====  =====  =========  ========  ======  ========
   Corner  EN    Load   forward_v  standing  gate_v  VOUT (V)
   ======  ====  =====  =========  ========  ======  ========
   tt      low   0      0.70 V     0.54 V    1.92 V  1.80
   tt      low   20 uA  0.70 V     0.54 V    1.92 V  1.78
   tt      high  0      1.03 V     0.35 V    3.83 V  6.93
   tt      high  20 uA  1.04 V     0.32 V    3.77 V  6.68
   fast    low   0      0.46 V     0.23 V    2.10 V  1.97
   fast    low   20 uA  0.46 V     0.24 V    2.10 V  1.94
   fast    high  0      0.83 V     0.36 V    4.08 V  7.63
   fast    high  20 uA  0.82 V     0.36 V    4.08 V  7.41
   ======  ====  =====  =========  ========  ======  ========

   With EN low the output follows the supply and ends at VDD less the bypass drops, and no oxide
   sees more than the supply. While the supply passes a threshold the stage-1 switched well lags
   VDD through its tie (0.70 V at tt, 4.5 us), and with the ramp over the stage-3 pump node stands
   0.54 V over its transfer well at tt, where both selector devices sit in their dead zone. With EN
   high the timers release the stages while the supply is still rising, and the transfer wells of
   stages 2 and 3 lag their pump nodes at the release (1.03 to 1.04 V at tt, 8.3 to 9 us). The pump
   starts in every case, and every gate stays within 4.1 V.

KLU not adopted
   A whole sign-off of the pump's configuration with `[spice] options = "klu"` was compared, run by
   run, with the CI run on commit 5e2e367. Over the 22 load runs that finished before it was
   stopped, KLU moved the output by up to 2.7 mV (slow, 1.62 V, 125 C), the ripple by up to 1.0 mV
   or 9.7 % (fast), the settling time by up to 1.2 % and the supply power by up to 0.23 %, more than
   the 1 mV and 0.1 % within which it was to keep every figure. The configuration keeps the default
   solver, and the CI run stays over its 30 minutes and 200 CPU minutes (open item cpu_margin).

The model testbench ran past its time-out
   On another 8-core machine a whole sign-off took 90.3 minutes and 495 CPU minutes (CI run on
   commit b47614f, two runs cut off at 30 minutes), where the same simulations had taken 36.4 and
   209 (CI run on commit 5e2e367).
   There the model testbench at slow and at sf ran past 30 minutes while every core was loaded, in
   that run and in the CI run on commit eff1889. That is both signoff's default time for a command
   testbench and the 1800 s that the project's ngspice runner then gave each run, so model_vout
   had no value at those two corners. Alone on the same machine the two took 16.9 and 22.0 minutes
   (signoff sim), and in the CI run on commit eff1889 the stages testbench at sf took 27.9 minutes.
   The model and stages testbenches were then given 60 minutes (minutes in the pump's
   configuration), and the runner sets no time of its own, so signoff's limit alone bounds a
   testbench and its ngspice runs. Nothing simulated changed; the CI run stays over its 30
   minutes and 200 CPU minutes (open item cpu_margin).

The whole CI ran past its 2 hours
   In the CI run on commit d61e4f0 the pump's rows took 92 minutes (5520 s), against 74.1 and
   77.5 in the CI runs on commits 5874be6 and 5eada24 on 8-core machines of the same kind, and CI
   stopped the run at its 2 hours during the pump's planted faults. Two things made the sign-off that long. The pump's rows
   ran the stages testbench at slow and sf beside the model testbench, which fits the model to the
   same stage runs of the same netlist and printed the same steps (1.3126 V at slow and 1.2991 V at
   sf, both testbenches, CI run on commit 5eada24). And the fault on a transfer gate reran the
   stages testbench at slow and sf only after every row had ended, for 24.9 minutes in which two or
   three of the eight cores had work (CI run on commit 5eada24).
   The pump's row stage_step now reads the step of the model testbench, so the pump's rows run no
   stage runs of their own. The stages testbench, a row stage_step on it and the fault
   transfer_gate moved to a configuration of their own, signoff/pump_stages.toml, and make signoff
   runs the configurations side by side, so that the stage runs and the fault share the cores with
   the pump's rows. Both configurations judge the same step on the same extracted core and decks,
   so the stage runs are still made twice. Aiming the fault at the pump's stage_step instead would
   have rerun the whole-pump staircase under the fault as well, after every row. The model
   testbench, the last to end, cannot start earlier: signoff starts runs in the order of the rows,
   the locked rows first, and a row on the model put in a file included before the locked limits
   still started after the load runs (signoff run --only spec -j 1, stopped after one minute). The
   model testbench may now run for 90 minutes, the stress testbench for 60 and the stage runs for
   90, since they share the cores with more. No row, limit, deck or corner changed.
   The stage runs first went into the drawn core's configuration. Its kind, analog, holds every
   row to drawn cells, and the stage runs drive the core through the clock generator and driver
   schematics, so stage_step failed there with "pump_clockgen, pump_driver has no layout yet; met
   on the schematic" (1.3126 V at slow and 1.2991 V at sf, and the fault caught, CI run on commit
   57a0e97). Their own configuration is of the pump's kind, models, where such cells are noted as
   simulated from their SPICE netlists, as in the pump's. The CI run on commit f5240da took 74.0
   minutes and 530 CPU minutes, against 103.4 and 624 for the CI run on commit 5eada24 on the same
   kind of machine: 73.5 minutes for the pump's rows, the model testbench at sf ending last after
   41.5 minutes, and 24 minutes for the stage runs and 40 for their fault beside them. The CI run
   stays over its 30 minutes and 200 CPU minutes (open item cpu_margin).

What is left open
   forward_v, stop_forward and restart_forward still miss. Their worst cases are three. A released
   stage starts with out equal to in, so its first plate falls drop a pump node about VDD under in
   and the follow capacitor drags the switched well with it (1.13 V at fast, -40 C, stage 3). While
   stage 1 charges the output through the bypasses, the drop across the stage-2 bypass puts n2
   under n1, the ref of stage 3 (0.88 V at fast, 125 C). After EN falls, n1 and n2 fall within 5 to
   10 ns while VOUT falls slowly, and the falling bypass gate couples the stage-3 bypass well under
   VOUT (1.08 V at fast, -40 C). The three rows stand open with these attempts and the three of the
   earlier circuit. The output returns to VDD within 0.3 V 5 us after EN falls at every case run,
   which was the purpose of finding 35.
