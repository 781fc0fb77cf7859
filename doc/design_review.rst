Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and
the plan. Each finding below is a case that the plan, as first written, failed. The plan was changed
for every one of them and no requirement was eased. A later review of the plan added findings 9 and
10.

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
     - Rows vout_worst and settling at the slow corner. The model row at 40 uA is not built yet.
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
     - Row vout_worst at the slow corner. The crossing runs are not made yet.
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
     - The drawn stages, capacitors and transfer pairs will get their own configuration of kind
       analog (DRC, LVS, extraction), and the load and stress rows will run on the extracted netlist
       with the schematic clock generator and drivers.
     - Listed open in signoff/pending until the layout exists.
   * - 10
     - When EN falls under load both plates park high, both transfer switches turn off and the output
       is pulled down by the load at up to 1 V/us. The stage-3 pump nodes stay up, and within about
       1 us they forward-bias into the n-well at the output, which injects into the substrate.
     - Breaks the no-forward-bias requirement after every stop.
     - Not fixed yet. A channel path from each pump node to its stage node while EN is low is the
       candidate, within the stress limits.
     - Row stop_forward of the project's configuration (stress testbench with EN falling at 8 us,
       20 uA, tt, at most 0.3 V), open in signoff/pending until the fix lands.
