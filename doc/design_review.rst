Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and
the plan. Each finding below is a case that the plan, as first written, failed. The plan was changed
for every one of them and no requirement was eased. A later review of the plan added findings 9 and
10, a review of the next phase added findings 11 to 23, a review of the node-order change added
findings 24 to 29, the comparison of the pump model with the whole pump added findings 30 to 32, the
review of the drawn core added findings 33 to 37, and the review of the stage sequencing added
findings 38 to 43.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The precharge enable was not nested inside the plate-low window. It turned the precharge
       switch on about 1 ns before the plate fell, so charge ran from the pump node back into the
       stage input (about 1 pC a path a cycle against 0.5 pC forward). In stages 2 and 3 the enable
       came from the stage below and released late, so those stages lost up to half their boost.
     - Breaks efficiency, supply power and the worst-case output.
     - Every path takes its enable from its own driver as e = NOR(q, plate), which opens after the
       plate has fallen and closes one driver delay before it rises. Stages 2 and 3 receive it
       through a capacitive level shifter onto their own rails.
     - Driver testbench (window_open_ns, window_close_ns). Stage testbench (reverse_pct). Rows
       efficiency and supply_power.
   * - 2
     - The well switch of the precharge switch was gated by the other pump node, which stays high
       while this node rises. The switched well floated at the stage input and the drain junction
       forward-biased by up to 1.6 V every cycle, which turns on the kit's vertical PNP.
     - Breaks the no-forward-bias requirement in silicon and cannot be seen by the locked rows.
     - The well switch to the pump node and the gate pull-up are gated by the stage's own
       level-shifted enable, so both are on before the node rises. The kit's well diodes are in the
       netlist.
     - Stage testbench (forward_v). Stress testbench (forward_v, forward_steady_v).
   * - 3
     - In stages 2 and 3 every switch conducts with one stage step of gate drive, about 1.2 to 1.4 V
       at ss, -40 C, against a threshold of 1.1 to 1.2 V. The switches were four times weaker than
       assumed, and settling stretched toward 6 to 9 us at 40 uA.
     - Costs margin on vout_worst and settling, and risks the model row at 40 uA.
     - Pump capacitance raised to 5 pF a node. Switches sized from the switch table at a drive of
       one step at the slow corner. The model takes each stage's input and reference from the stage
       below.
     - Rows vout_worst_hot, vout_worst_cold and settling at the slow corner. Row model_vout at every
       corner, whose sweep reaches 40 uA, where the pump falls to 4.56 V at slow and 4.42 V at sf.
   * - 4
     - The pull-down p-wells sat in a deep n-well tied to the stage output. At start-up and after
       the pump stops the output lies below the p-well, so the p-well to deep n-well junction
       forward-biases for microseconds.
     - Breaks the circuit in silicon, unseen by the locked rows.
     - Each pull-down and level-shifter p-well has its own deep n-well tied to its own reference.
     - Stress testbench forward_v from an all-zero start, and the row stop_forward after EN
       falls.
   * - 5
     - At start-up the output is at 0 V while the stage-3 pump node is kicked by its plate, which
       can put about 5.8 V across a stage-3 transfer gate at ff, -40 C, no load.
     - Breaks stress_gate.
     - A start-up diode from input to output in every stage pre-charges n1 to n3 at power-up and
       is reverse-biased by one step in operation.
     - Rows stress_gate and stress_drain at every corner, both temperature ends, 0 and 20 uA.
   * - 6
     - The power budget left out the top-plate parasitics, the precharge gate drive, the bottom
       plates, the well islands and the clock generator. Drivers built from thick-oxide devices drew
       310 to 640 uW on their own.
     - Costs most of the efficiency margin.
     - The budget was rewritten line by line. The clock generator and drivers use the core devices
       and are sized by output resistance against the switch they feed. Top-plate parasitic is held
       to 0.12 pF and precharge gate capacitance to 50 fF a path.
     - Rows efficiency and supply_power. Load testbench supply split.
   * - 7
     - The slow corner took high capacitance, which enlarges the MIM capacitors by 11.5 % and shrinks
       the load drop, so the worst-case output was judged 0.17 V high.
     - A binding row judged away from its worst case.
     - The slow corner takes low R and C, the fast corner high R and C. The crossings sf and fs are
       run outside CI before the corners are closed.
     - Row vout_worst at the slow corner, and the block testbenches at the crossings (make crossings, results in the design notes).
   * - 8
     - The gate pull-up of the precharge switch was gated by the other pump node, so the gate
       floated through the non-overlap gap (the output fell to 0.66 V at typical). It also sat in the
       output well with one step of body bias and was nearly off at the end of the window at slow.
     - Breaks the circuit, and costs margin at slow.
     - The gate pull-up is gated by the stage's own level-shifted enable and sits in the switched
       well, which is at the pump node when it acts.
     - Stage testbench reverse_pct at the slow corner.
   * - 9
     - The requirements hold output, settling, ripple, efficiency and stress to extracted
       transistors, but the only configuration is of kind models on schematics. Top-plate parasitic
       of 0.3 pF instead of 0.12 pF would add about 70 uW, taking efficiency to about 32 % while the
       schematic still reports 39 %.
     - A binding row judged on the wrong netlist.
     - The drawn stages, capacitors and transfer pairs have their own configuration of kind analog
       (DRC, LVS, extraction), and the load and stress rows run on the extracted netlist with the
       schematic clock generator and drivers.
     - Configuration of the pump core. Every load and stress row on the extracted core.
   * - 10
     - When EN falls under load both plates park high, both transfer switches turn off and the output
       is pulled down by the load at up to 1 V/us. The stage-3 pump nodes stay up, and within about
       1 us they forward-bias into the n-well at the output, which injects into the substrate.
     - Breaks the no-forward-bias requirement after every stop.
     - Not fixed yet. A channel path from each pump node to its stage node while EN is low is the
       candidate, within the stress limits.
     - Row stop_forward of the project's configuration (stress testbench with EN falling at 5 us,
       20 uA, every corner, at most 0.3 V), open in signoff/pending until the fix lands.

Corners, forward bias and the drawn core
----------------------------------------

A second review read the next phase with the specification, the locked limits, the plan and the
netlists, beside whole-pump runs at sf and ss. Its cases are listed below in the order of the work.
No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Only tt, slow and fast were judged. The process crossings sf and fs at 1.62 V, -40 C, low R
       and C, where the ratioed gates and the one-step gate drive have least headroom, were never
       run.
     - A binding row judged away from its worst case.
     - sf and fs are corners of the locked limits, and every row without its own corners runs at
       all five.
     - Every row of the locked limits at five corners.
   * - 12
     - Supply power at tt moved between 223 and 379 uW with the simulator's step and method, the
       charge balance of the stage chain missed by 5 to 20 uA, and at sf a 0.2 ns step gave 4.34 V
       where the load testbench gave 5.52 V.
     - Binding rows read on figures that depend on the simulator.
     - Not mended, cause not found. The MIM model is a linear capacitor and single devices conserve
       charge. A charge meter integrated by the simulator replaced the averaged supply figure. Runs
       at 1 and 0.1 ns agree, and 0.05, 0.2 and 0.5 ns reach another state. The 1 ns setting is kept
       and the item stays open.
     - Convergence table in the design notes. Load and stress testbenches at the converged settings.
   * - 13
     - The load testbench read its final value over 11 to 12 us. At sf the output still rose there,
       so settling read optimistic, the output low and the ripple included the ramp.
     - Binding rows read on a ramp.
     - The load testbench prints an error and no figure while its output moves by more than 1 % over
       the last microsecond. The load and stress runs end once the output moves by no more than
       0.2 % over the last microsecond, at 12 us at the latest, which sf reaches at 9.5 us. The
       whole CI then takes 26.3 minutes and 193 CPU minutes on 8 cores.
     - Rows function, settling and ripple at every corner.
   * - 14
     - At sf the stage steps at 20 uA were 1.38, 1.28 and 1.08 V, the output 5.00 V still rising at
       12 us, settling 9.86 us and ripple 64 mV. At 1.4 V the pump did not start.
     - Breaks ripple at sf and leaves settling without margin.
     - At sf the g5v0d10v5 PMOS is slower than at ss, which leaves the one-step gate drive near
       threshold. Stage 2 precharges by sharing charge with the stage-1 node, whose droop cuts its
       own switch off. Stage 1 now takes two 5 pF capacitors a path, and sf gives 5.89 V, 6.19 us
       and 11.2 mV (load testbench, schematic, 1 ns step). Wider precharge and transfer switches
       and a longer window gained too little and were not kept. The stage-1 drivers now drive
       10 pF, and a driver testbench with that plate holds both window margins at every corner.
     - Rows function, vout_worst, settling and ripple at sf. Rows window_open_stage1 and
       window_close_stage1.
   * - 15
     - At power-up and after EN falls under load the order ref < in < out inverts. The stage-3
       latch forward-biases by 1.43 V at start-up (fast, -40 C, no load), a stage-3 transfer drain
       by 0.895 V into the output well after EN falls at 20 uA, and the start-up PMOS and precharge
       source once the chain collapses.
     - Breaks the no-forward-bias requirement at every start and stop.
     - Both phases park low while EN is low, so the chain empties back through its own switches,
       and each transfer switch sits in a well at the higher of its nodes. After EN falls the worst
       junction is 0.84 V at tt (the stage-3 start-up PMOS) and 0.40 V at ff, no load, and 0.86 V at
       the stage-3 latch on the extracted core. The well selectors of the latch and the p-wells
       failed review (findings 24 to 29). A start-up bypass parked on while EN is low met the stop
       row at tt on the schematic (0.24 V) but is not drawn or run at the other corners, so it is
       not in the circuit (design notes, form B). Listed open.
     - Rows stop_forward and forward_v at every corner, both missed and open: 0.67 to 0.99 V after
       EN falls and 1.06 to 1.43 V at start-up, each at the stage-3 latch.
   * - 16
     - In steady state the clock generator's squaring node dips 0.60 V below ground every cycle, and
       VDD forward-biases the stage-1 switched well by 0.26 V at tt, 0.04 V from the budget before
       any layout parasitic.
     - Breaks the no-forward-bias requirement every cycle.
     - The squaring gates of the clock generator are split into a short switch and a limiter (0.16 V
       at tt, -40 C). The enable NOR of the driver has its long PMOS at VDD (-0.21 V). A balance
       capacitor cuts the stage-1 well kick from 0.25 to 0.18 V. The pump node ran 0.43 to 0.58 V
       ahead of its well on each rising plate edge in every stage, because the 2 um well switch
       cannot follow a 0.2 ns edge. A 0.13 pF follow capacitor from each switched well to its pump
       node brings every switched-well junction under 0.3 V in steady state at every corner run
       (worst 0.28 V, sf). The worst steady junction of the whole pump is then 0.28 to 0.37 V in the
       level-shifter latches and the drivers' gate logic. Listed open.
     - Row forward_v at every corner, whose worst is the start-up case of finding 15.
   * - 17
     - The middles of the series capacitor pairs have no DC path. On silicon their level is set by
       process charging and leakage, so a MIM may see more than the 5.0 V of the kit's model range.
     - Risks the MIM oxide and every stress figure.
     - A make target runs the stress testbench at fast, -40 C, no load, with every node between MIMs
       alone started 1 V off in either direction. The largest MIM voltage is 3.89 V both ways, and
       gate and drain stay at 4.57 and 4.09 V.
     - Make target offsets, recorded in the design notes.
   * - 18
     - The clock generator and drivers use 01v8 devices, whose models the kit gives to 1.95 V, while
       the supply reaches 1.98 V and the phases overshoot the rails.
     - Devices used past the range of their models.
     - The stress testbench prints core_v. The figure is stated in the README, and no limit is set.
       Its 2.80 V at fast is ringing of the trapezoidal integration over one step in steady state
       (1.06 V with Gear or a 0.05 ns step), and at power-up the driver's stack node under a 5 um
       limiter reaches about 2.6 V in every setting, which one such nfet_01v8 alone also shows.
     - Stress testbench core_v, stated in the README.
   * - 19
     - The non-overlap gap and the nesting of the precharge window were only run without mismatch.
     - A timing margin not shown where matching sets it.
     - Rows with 10 fixed-seed samples on the gap and on both window margins, window rows at every
       corner, and a planted fault that takes the enable from q alone.
     - Rows gap_mismatch, window_open, window_close and their mismatch rows. Fault enable_from_q on
       window_open.
   * - 20
     - The block testbenches were never run at the crossings the ranges allow (ff 125 C at 1.62 V,
       sf and fs at 125 C, passives against transistors).
     - A block may stop at a corner that no row runs.
     - make crossings runs the clock generator, driver and stage testbenches there. Every steady
       figure meets its budget (smallest stage step 1.45 V, gap 0.98 to 2.87 ns). The stage
       testbench forward-biases by up to 1.51 V at start-up, the node-order case, and that stays
       listed open.
     - Make target crossings, recorded in the design notes.
   * - 21
     - The rows on extracted transistors are judged on the schematic, and the wiring between stage,
       capacitor and transfer pair is estimated.
     - Binding rows judged on the wrong netlist.
     - layout/pump_core.py draws the pump core (three stages, their pump capacitors and transfer
       pairs, the paths mirrored) with zero DRC errors in both decks and an LVS match. The load and
       stress rows simulate its extraction, and only the plate feeds outside the core stay
       estimated. The extracted wiring first left the stage-1 level shifter short of its trip at
       slow, sf and fs, and the coupling pairs grew from 0.2 to 0.4 pF.
     - Every load and stress row on the extracted core. Row core_output of the pump core
       configuration at five corners.
   * - 22
     - A capacitor drawn smaller or with its plates swapped would pass a schematic-only flow.
     - A layout slip that no row sees.
     - The planted fault capacitor_smaller draws the stage-2 pump capacitor of path b 40 um a side,
       and LVS of the pump core fails on it.
     - LVS of the pump core. Fault capacitor_smaller.
   * - 23
     - The path symmetry that sets the ripple is not judged on the extracted core.
     - A binding row judged on the wrong netlist.
     - The two paths of each stage are mirror images, and the extracted capacitance of a against b
       is in the design notes. ripple_mismatch runs on the extracted core.
     - Row ripple_mismatch on the extracted core.

Node order at power-up and after EN falls
-----------------------------------------

The change proposed for finding 15 was given, with the specification and the plan, to a reviewer
who had no part in it. It had four parts: the level-shifter PMOS in an n-well at the higher of in
and ref, the isolated p-wells at the lower of ref and out, the start-up PMOS and each transfer switch
in a well at the higher of its two nodes (each selector a cross-coupled pair), and both phases parked
low while EN is low, so that every precharge window opens and each stage empties back through its own
switches. The reviewer simulated a copy of the schematic with the change applied (tt, 27 C, 20 uA,
and ff, 1.98 V, -40 C, no load, EN falling at 3 us and rising at 5 us, and a supply ramp with EN
held low). That copy is not part of the project.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 42

   * - #
     - Failing case
     - Severity
     - Fix or status
   * - 24
     - The p-well selector stops ngspice ("timestep too small" at 11 to 23 ns) in every run that has
       it, with the p-well floating between its two NMOS at 1.09 V.
     - The part cannot be judged.
     - Not built. The p-wells stay at ref.
   * - 25
     - At power-up the latch still forward-biases by 1.04 V (tt) and 1.14 V (ff, -40 C). The selector
       is in its dead zone (n1 1.72 V, n2 1.61 V) and the coupled edge lifts eap to 2.35 V, above
       both of its rails.
     - Breaks the no-forward-bias requirement at every start.
     - Not built. The latch well must also cover the latch's own outputs, or the level shifters must
       be held until the order is restored.
   * - 26
     - With the latch well raised, eap is no longer clamped near in. The stage-3 well switch and gate
       pull-up then see 5.71 V gate to source at ff, -40 C, no load, against 4.47 V on the present
       schematic.
     - Breaks the locked stress_gate row.
     - Not built, for this reason among others.
   * - 27
     - At power-up the stage-2 start-up source and precharge source forward-bias by 1.10 and 1.09 V
       (ff, -40 C), because their selectors sit in the dead zone and the precharge well has no rule.
     - Breaks the no-forward-bias requirement at every start.
     - Open, listed under forward_bias.
   * - 28
     - When EN rises after a stop under load, a3 runs 0.90 V above its transfer well (tt, 20 uA,
       81 ns after the rise), because the selector barely conducts while a3 - VOUT is about one
       threshold.
     - Breaks the no-forward-bias requirement at every restart.
     - Open, listed. No row runs a restart.
   * - 29
     - With EN held low while the supply ramps, 0.65 V stands across the stage-2 precharge well
       junction at 1.5 us, because ga sits at ref and both well switches are off.
     - Standing substrate injection while the pump is idle.
     - Open, listed.

The same review found the collapse on EN low sound with every part in place: after EN fell, no
junction exceeded 0.26 V and no gate 3.86 V, and the output fell from 6.49 to 3.15 V in 2 us (tt, 20
uA). Both phases rose together when EN rose, and pumping resumed. Only the parked-low phases and the
transfer-well selectors are built. The design notes give what they do alone.

Pump model
----------

The model was built against the whole pump on the extracted core. Its stage runs first failed the
chain in the two cases below, each found by comparing the model with the whole pump over its load
sweep at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - Each stage run alone on a stiff source read its step 20 to 90 mV high against the whole pump
       at tt, because the node below does not fall while the window draws its charge.
     - Model error grows with the load.
     - A forced node is fed as the stage below feeds it, through its output resistance onto one
       pump capacitor of a path.
     - Row model_vout at every corner.
   * - 31
     - At slow and sf the whole pump collapses at 40 uA (4.54 V at slow, steps 1.45, 1.08 and
       0.39 V), while stages 2 and 3 run on a source at the pump's own n1 level stay at 5.16 V. The
       collapse needs n1 to fall inside the stage-2 window as it does behind the transfer switch of
       stage 1.
     - Model error of 0.25 to 1.2 V at 40 uA at slow and sf.
     - Stages 2 and 3 run together on a stand-in for stage 1 with its pump capacitor behind half
       its switch resistance, and fit their own switch thresholds.
     - Row model_vout at slow and sf.
   * - 32
     - A model refitted from a faulty stage tracks the fault, so the model's agreement with the
       transistors cannot catch a slip inside a stage.
     - A circuit slip that the model row cannot see.
     - The planted fault transfer_gate ties one stage's transfer switch gate to the stage output in
       the drawing and the schematic alike, and is aimed at the fitted stage step at 20 uA.
     - Row stage_step at slow and sf. Fault transfer_gate.

Review of the drawn core
------------------------

With the core drawn and every locked row but the model's met on its extraction, the landed circuit was
read once more by one reviewer, beside a clean-clone CI run and whole-pump runs on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The start-up forward bias is structural. While a stage's input lies under its ref, one of the
       two latch drains forward-biases by at least half the difference whatever the sizes (stage 3
       at 50 ns: n1 2.93 V, n2 1.88 V, 1.44 V simulated at fast, -40 C, no load). Stage 2 is inverted
       from the first cycle, because the start-up diode leaves n1 a threshold under VDD.
     - Breaks the no-forward-bias requirement at every start.
     - A bypass in every stage in place of the start-up diode, on while the stage is held, so that
       n1 = n2 = VOUT = VDD at power-up. The stages are released bottom up by the sequencer and held
       with both plates and both enables low. The latch inversion at power-up is gone, but a released
       stage and the bypass drops still forward-bias (findings 38 and 39).
     - Row forward_v at every corner, -40 and 125 C, 0 and 20 uA. Open.
   * - 34
     - Only a cold start from all-zero nodes was simulated, while a program pump pulses EN on a live
       chain.
     - A case that no row ran.
     - A restart case in the stress testbench: EN falls once the output has settled and rises again
       2 us later.
     - Rows restart_forward and restart_output at every corner. The supply ramp with EN low or high
       is make ramps, recorded in the design notes.
   * - 35
     - EN low did not empty the pump without a load. At ff, 1.98 V, -40 C, 0 uA the output still held
       4.85 V 4 us after EN fell, because each stage stopped about a threshold above its input.
     - A disabled program pump could leave nearly 5 V on the program path.
     - The bypasses return every stage and the output to VDD while EN is low.
     - Row stop_output at every corner, -40 and 125 C, 0 and 20 uA.
   * - 36
     - The supply power carried an unexplained 10 % spread with the time step on the schematic,
       while the extracted core converges within 1 %.
     - The signed-off efficiency figure needed its accuracy stated.
     - The convergence on the extracted core is recorded in the design notes and the README, and the
       open item on supply accuracy names the schematic alone.
     - Load testbench at tt at three maximum steps, design notes.
   * - 37
     - The stage-1 level shifter shifts nothing, since its ref is VSS and its input VDD, and its latch
       flips with 11 % margin at fs on the extraction without ever having run with mismatch.
     - A latch that can fail to flip with mismatch stops stage 1.
     - Not done. The level shifter of stage 1 is kept, and the finding stays open.
     - Open, listed as stage1_shifter.

Stage sequencing
----------------

The change for findings 33 to 35 was written down before it was built and given, with the
specification, the plan and the netlists, to a reviewer who had no part in it. The reviewer
simulated a copy of the schematic as it stood half built (tt, 20 uA, EN falling at 3 us and rising at
5 us, and ff, 1.98 V, -40 C, no load, EN falling at 2.5 us and rising at 4.5 us) and the sequencer
alone at the five corners. That copy is not part of the project.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - A released stage starts with out equal to in, so its first plate falls drop the pump node
       about VDD under in, and the follow capacitor drags the switched well with it before the window
       opens (1.04 V at tt, 1.16 V at ff, -40 C, no load).
     - Breaks forward_v and restart_forward at every corner. No sequencer timing removes it.
     - Not found. The switched well must follow the higher of its node and in while the step is
       small.
     - Rows forward_v and restart_forward. Open.
   * - 39
     - When all stages are held at once, n1 and n2 fall within 5 to 10 ns through the stage-1 and
       stage-2 bypasses while VOUT falls slowly, and the stage-3 latch outputs are left above the new
       n2 (0.97 V at tt, 20 uA).
     - Breaks stop_forward.
     - The bypass pull-down and its cascode are 0.84 um wide, so they outrun the stage-3 keeper and
       every bypass gate sits at its clamp, and the output falls first. The stage-3 latch is still
       left above n2 at fs (0.76 V, extracted).
     - Row stop_forward. Open.
   * - 40
     - The same uneven fall puts VOUT - n1 across the stage-3 keeper's gate, 5.30 V at ff, -40 C, no
       load.
     - 0.2 V under the stress_gate limit.
     - The wider pull-down of finding 39, and 2/0.5 pump-node ties, which empty a parked pump node
       before its tie's gate reaches VSS (a 0.42/0.5 tie saw 5.42 V). The worst gate after EN falls
       is 4.70 V on the extraction.
     - Rows stress_gate and stress_drain, which now include the 5 us after EN falls.
   * - 41
     - The node between each timer's 0.42/8 limiter and its switch floated, and the limiter's channel
       charge pulled it to -10 V at power-up.
     - Breaks stress_gate and stress_drain.
     - The long pfet is both the switch and the limit, with its drain on the timer capacitor.
     - Sequencer testbench (forward_v). Stress rows.
   * - 42
     - The stop row runs, the restart runs and the later release of stage 3 add about 80 CPU-minutes
       to CI.
     - Puts the 30-minute CI at risk.
     - The stop joins the 20 stress runs, and only the restart adds runs, one a corner at 20 uA.
     - CPU time of the CI run, README.
   * - 43
     - The timers count time, not the stage step, so during a 10 us supply ramp with EN high the
       stages are released at 1.16 to 1.61 V of supply.
     - A recorded case, not a row.
     - Recorded with make ramps.
     - Design notes, supply ramp.

The same review found sound: the output back at VDD within 0.2 V 0.5 us after EN fell, the standby
drop of the three bypasses at 20 uA (0.16 V at ss, -40 C), the output back at 92 % of its earlier
value 1.5 us after EN rose again, the sequencer timing (stage 1 156 to 296 ns after EN, each later
stage 275 to 540 ns after the one below, every hold within 2.5 ns of EN falling), its standby current
(3.4 nA at the cold corners, 1.1 uA of leakage at ff, 125 C), and the steady-state oxides of the new
devices (about 3.8 V at fast).
