# decant-pump

decant-pump is a charge pump for SKY130 microcontrollers. It lifts the 1.62 to 1.98 V core supply
past 4.6 V at 20 uA to feed a flash or EEPROM program path, from -40 to 125 C. It is the
PMOS-switching dual-path pump of Lee and Chung ("Complementary Dual-Path Charge Pump with High
Pumping Efficiency in Standard CMOS Logic Technology", section II) in three stages. Each stage has
two pump nodes driven by opposite clock phases, every switch is a g5v0d10v5 PMOS, and the transfer
gates are cross-driven by the other path, so no switch loses a threshold. The precharge gates are
driven from the node one step below the stage input through a capacitive level shifter, which keeps
every oxide within two stage steps. The pump capacitors are cap_mim_m3_1. Each stage has a bypass
from its input to its output, which is on while the stage is held. A sequencer holds every stage
while EN is low, when the bypasses keep every stage node and the output at VDD, and releases the
stages one after another after EN rises. The junctions of a stage still forward-bias for its first
cycles after release and while the chain falls after EN, which stands open (see below).

```
 EN  ──► pump_sequencer ──► run1..3 (stages released bottom up), hold1..3 (bypasses)
 CLK ──► pump_clockgen ──► q1, q2 (low together only while EN is low)
                              │
                              ▼
                   6 x pump_driver ──► plates ──► pump capacitors, 10 pF a node in stage 1, 5 pF above
                     (parked while       └──► enables e = NOR(q, plate)
                      run is low)                   │
 VDD = n0 ─► stage 1 ─► n1 ─► stage 2 ─► n2 ─► stage 3 ─► VOUT ─► 20 pF + 20 uA (testbench)
 ref:        VSS              VDD              n1
```

| Port | Direction | Function |
|---|---|---|
| VDD | supply | core supply, 1.62 to 1.98 V, also the input of stage 1 |
| VSS | supply | ground and substrate |
| CLK | input | 20 MHz clock, VDD levels |
| EN | input | high releases stage 1, 2 and 3 in turn and runs the pump; low holds every stage, whose bypasses return the output to VDD |
| VOUT | output | pumped output |

The core devices of the clock generator and drivers are specified by the kit to 1.95 V, 30 mV
under the 1.98 V corner of the supply range.

The datasheet, doc/datasheet.rst, gives the electrical characteristics at the five corners, the
stress figures, what EN low does, the model and the main curves.

## Results

The extracted figures come from the `signoff run` of CI on commit 185a7ea, made in a clean clone
with an empty HOME. The earlier run on commit e5b6705, on the same circuit, gave the same figures
within the last digit shown. There the load and stress rows simulate Magic's extraction of the drawn pump
core (capacitance only) with the clock generator and drivers as schematics. The schematic figures
come from `signoff sim --schematic` of the load testbench at every corner on commit e074ce1, the
same circuit, where the core's wiring is not simulated at all (its estimated wire loads left the
top cell when the drawing took over). Typical is tt, 1.8 V, 27 C. Slow is ss, 1.62 V, -40 C with
low R and C. Fast is ff, 1.98 V, 125 C with high R and C. The crossings sf and fs are at 1.62 V,
-40 C, with low R and C. The load is 20 uA into 20 pF. Each cell gives extracted / schematic.

| Figure | Limit | tt | slow | fast | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Output voltage (V) | at least 4.6 | 6.69 / 6.81 | 5.81 / 6.00 | 7.42 / 7.52 | 5.83 / 6.00 | 5.91 / 6.06 | met |
| Output at VDD 1.62 V, 125 C (V) | at least 4.6 | 5.91 / 6.03 | 5.81 / 5.97 | 5.98 / 6.09 | 5.86 / 5.99 | 5.87 / 6.00 | met |
| Output at VDD 1.62 V, -40 C (V) | at least 4.6 | 5.95 / 6.08 | as above | 6.02 / 6.13 | as above | as above | met |
| Settling to 90 % after clock start (us) | at most 10 | 1.86 / 1.76 | 4.94 / 3.64 | 1.28 / 1.24 | 5.53 / 4.01 | 2.58 / 2.24 | met |
| Ripple, peak to peak (mV) | at most 60 | 9.3 / 10.3 | 9.5 / 10.8 | 11.3 / 22.2 | 9.8 / 10.9 | 11.2 / 11.6 | met |
| Ripple with mismatch, 10 fixed seeds (mV) | at most 60 | 9.22 to 9.63, extracted | | | | | met |
| Supply power (uW) | at most 400, tt | 342 / 244 | 278 / 200 | 484 / 380 | 278 / 201 | 282 / 205 | met |
| Efficiency (%) | at least 35, tt | 39.1 / 55.9 | 41.9 / 59.9 | 30.7 / 39.6 | 41.9 / 59.8 | 42.0 / 59.3 | met |
| Model against transistors, 0 to 40 uA (mV) | at most 150 | 22 | 82 | 52 | 58 | 10 | met, model |
| Smallest stage step of the model at 20 uA (V) | at least 1.25, slow and sf | | 1.31 | | 1.30 | | met, model |

At slow, sf and fs the corner's own supply and temperature are those of the 1.62 V, -40 C row.
The drawn core costs about 0.1 to 0.2 V of output, and its wiring draws about 100 uW more at tt,
most of it through the logic strap, because nets inside the stages that are charged from pumped
nodes cost two to three times their own switching power (design notes, pump core drawing).
Supply power and efficiency are judged at tt only, and the other corners are given for reference.
The simulated supply power depends on the simulator's step and does not converge (306, 288 and
263 uW at maximum steps of 1, 0.2 and 0.1 ns in a debug copy of the testbench on the schematic,
design notes), so those two figures carry about 10 % of uncertainty, and the extracted efficiency
at tt has 4.1 points of margin. Of the 342 uW at tt, the clock generator and drivers drew 291 uW
through their strap (supply_logic_uw) and the stages 52 uW (supply_pump_uw).

The stress figures come from the same sign-off run on the extracted core, worst over the five
corners, 0 and 20 uA and both temperature ends, except the row after EN falls, which runs at 20 uA
at each corner's own temperature. The extracted netlist is flat, and the devices are named here from its nets.

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gate-source, gate-drain or gate-well voltage (V) | at most 5.5 | 4.59 | stage-3 well switch, fast, -40 C, 20 uA | met |
| Drain-source voltage (V) | at most 10.5 | 3.94 | stage-1 gate pull-down, fast, -40 C, no load | met |
| Junction forward bias after EN falls at 5 us (V) | at most 0.3 | 0.99 | stage-3 latch, sf, 20 uA (0.67 to 0.99 V at the five corners) | missed, open |
| Junction forward bias, whole run, forward_v (V) | at most 0.3 | 1.44 | stage-3 latch at start-up, fast, -40 C, no load (1.06 to 1.44 V at every corner) | missed, open |
| Junction forward bias in steady state (V) | 0.3, within forward_v | 0.35 | gate logic of a driver, slow, -40 C, no load, and the stage-1 precharge drain, fast, -40 C | missed, open |
| Voltage across one MIM capacitor (V) | 5.0 kit model range | 3.93 | stage-1 balance capacitor, fast, -40 C, no load | inside |
| Largest voltage on a core 01v8 device, core_v (V) | 1.95 kit model range | 2.51 | driver stack node at power-up, fast, 125 C, no load | recorded, no limit |

The locked stress rows run at every corner, at 0 and 20 uA and at both temperature ends. At
start-up the stage-3 level-shifter latch forward-biases by up to 1.44 V, because the order ref < in
< out that the wells rely on inverts, and the well selectors that would mend it failed their review
(design review, findings 24 to 29). In steady state the follow capacitors keep every switched-well
junction under 0.3 V on the schematic (0.28 V worst), but on the extraction the stage-1 precharge
drain reached 0.35 V in the run on commit a418611, and a driver's gate logic reaches 0.35 V. The core devices of the clock generator and drivers see up to 2.51 V here
(2.80 V in the run on commit e8c25b0 on the schematic), against the kit's 1.95 V model range. In steady state such a
spike is ringing of the trapezoidal integration over one step, and at power-up the stack node of
every driver rises to about 2.6 V while VDD passes 0.8 V, in every integration setting and with one
long nfet_01v8 alone, which points at the model (design notes). The lowest supply at which the
pump starts, that is, lifts the output above its supply within 12 us at 20 uA, is 1.4 V at tt,
1.5 V at slow, sf and fs, and 1.3 V or less at fast (load testbench at 1.3, 1.4 and 1.5 V, each
corner at its own temperature and passives, schematic with estimated wire loads, commit e8c25b0).
At one step less the output stays under 0.06 V. The stretch row at VDD 1.4 V was refused at tt on
the extraction, because the output still rose by 0.12 V over its last microsecond.

The drawn core covers 86674 um2 (LVS figure pump_core.area_um2). Its own configuration,
signoff/pump_core.toml, passes DRC in the kit's KLayout deck and in Magic, LVS, and the core
testbench at all five corners (extracted output 6.59 V at tt, 5.34 V at slow, 7.33 V at fast,
5.09 V at sf and 5.82 V at fs, each after 4 us), and its planted fault is caught.

When EN falls, both phases park low. Every precharge window opens and both transfer switches of
each stage conduct back from its output, so the stages empty towards VDD through their own
switches. With 20 uA the output falls from 6.70 V to 5.57 V within 100 ns and to 4.18 V within
1 us, and the load then empties it at about 1 V/us, to 1.36 V 4 us after EN fell (stress run of the
stop row in the same sign-off run). With no load it fell from 7.71 V to 5.04 V within 1 us and then
held near 4.9 V (ff, 1.98 V, -40 C, `signoff sim` of the stress testbench before stage 1 took 10
pF). Once the load has taken the output under n2, stage 3 forward-biases, by 0.86 V at its latch
at tt and up to 0.99 V at sf on the extraction (0.84 V at its start-up PMOS on the schematic in the run on commit
e8c25b0), which is the stop row's miss in the table above. A start-up bypass parked on while EN is
low met that row on the schematic at tt (0.24 V) and is described in the design notes. It is not in
the circuit yet.

### Block testbenches

Each block has a short testbench. The clock generator's gap and the driver's window margins are
rows of the project's configuration, at every corner and with 10 fixed-seed mismatch samples at tt.
The driver_stage1 testbench loads the driver with the two pump capacitors of a stage-1 plate, and
its window margins are rows at every corner without mismatch samples.
The other figures have no row. These tt figures come from `signoff sim` runs of each testbench on
the schematic, made after the changes they describe (stage 3 at a fixed input with 20 uA out).

| Testbench | Figure | tt | Budget |
|---|---|---|---|
| clockgen | both-high gap at q1 and q2 (ns) | 1.53 / 1.49 | 0.5 to 4 |
| clockgen | largest junction forward bias, steady (V) | 0.16 | at most 0.3 |
| clockgen | highest phase while EN is low (V) | 0.00 | VSS |
| driver | plate edge, rise / fall, 10 to 90 % (ns) | 4.10 / 5.08 | |
| driver | window opens after the plate reaches 10 % (ns) | 3.39 | above 0 |
| driver | window closes before the plate leaves 10 % (ns) | 3.46 | above 0 |
| driver | driver power, own logic, 20 MHz (uW) | 7.32 | |
| driver_stage1 | window opens after the plate reaches 10 %, two capacitors (ns) | 2.86 | above 0 |
| driver_stage1 | window closes before the plate leaves 10 %, two capacitors (ns) | 3.80 | above 0 |
| stage | step out - in (V) | 1.66 | |
| stage | reverse charge per cycle (% of forward) | 0.0008 | at most 10 |
| stage | largest junction forward bias, steady (V) | 0.15 | at most 0.3 |
| stage | precharge gate charge per path (fF) | 47.1 | at most 50 |
| stage | top-plate parasitic per pump node (fF) | 88.0 | at most 120 |

The stage figures are the worst of the three stages at tt (stage testbench with `--at stage=1,2,3`,
schematic, with the follow capacitors and the 0.4 pF level-shifter pairs, after the well diodes and bottom-plate loads left the stage
and transfer schematics for the drawing, which carries them; with those in the schematic the
top-plate parasitic was 110.4 fF). With 10
mismatch samples at tt (CI run on commit e8c25b0) the gap lies between 1.31 and 1.66 ns, and the
window margins between 3.16 and 3.49 ns (open) and 3.36 and 3.59 ns (close).

## Tools

The project needs ngspice, the sky130A kit under `PDK_ROOT`, Python 3 with NumPy, pytest, gdstk
and matplotlib, Magic, netgen and KLayout (with its Python module for the picture), and `signoff`, the
sign-off command installed on the machine. `signoff run` judges every row of the
specification at every corner and prints a verdict as its last line. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

## Running

```
make load     # the whole pump at the typical corner: vout_v, settle_us, ripple_mv, supply_uw, efficiency_pct
make test     # unit tests, the pump core's GDS, then signoff run on every configuration in signoff/
```

`make datasheet` remakes the curves of the datasheet and its table of electrical characteristics
from a sign-off run of the pump (`RUN=build/signoff/pump` by default, `RUN_NAME` names the run in the
documents). `make records` characterises the stages at the five corners, fits the model and runs it
over load, supply and clock, with the whole pump's load staircase beside it, into
`doc/model_records.rst` and its plots.

`make layout` draws the pump core (stages, pump capacitors and transfer pairs) into
`build/gds/pump_core.gds` from `layout/pump_core.py`, and `make picture` remakes `doc/pump_core.png`
from it. `signoff/pump_core.toml` judges the drawing (DRC, LVS, extraction) and runs the core
testbench, the pump core alone with its plates and enables driven through the drivers' output
resistance. The design notes describe the drawing and give its figures.

`make load CORNER=slow` runs another corner. `make blocks` runs the short testbenches of the clock
generator, a driver and a stage, and `make tables` remakes the sizing tables in `sizing/tables/`.

`make crossings` runs the clock generator, driver and stage testbenches at the crossings that the
ranges allow outside the locked corners (ff at 1.62 V and 125 C, sf and fs at 125 C, ss with high R
and C, ff with low R and C), from `tb/crossings.toml`. Its results are in the design notes.

`make offsets` runs the stress testbench at fast, -40 C, no load, with every node that only MIM
capacitors touch started 1 V off its divided value in either direction. Its results are in the
design notes.

The load testbench also prints the split of supply power. supply_logic_uw is the power drawn
through the 1 ohm supply strap of the clock generator and the six drivers, so it includes the
charge they move through the pump capacitors' bottom plates, their own switching and the strap's
loss. supply_pump_uw is the rest, drawn by stage 1's input, stage 2's gate-drive reference and the
wells. The load and stress testbenches end a run once the output has moved by no more than 0.2 %
over its last microsecond, checked every quarter microsecond from 3 us, and at 12 us at the latest. A run in
which EN falls ends 4 us after the fall.
The load testbench prints an error and no figure when the output still moves by more than 1 % over
its last microsecond.

The whole CI must stay under 200 CPU minutes and 30 minutes on 8 cores. The CI run on commit
185a7ea took 23.4 minutes and 111.7 CPU minutes (user time of the whole run, including every child
process, `/usr/bin/time -v`) on the 8-core machine of that run, with 23 load runs, 25 stress runs,
the model testbench at five corners, the stages testbench at slow and sf and the three planted
faults. Of that, the model testbench took about 34 minutes, from 3.8 minutes at fast to 11.2
minutes at sf, where the staircase holds 40 uA for 12 us until the collapsed output settles. The
load run at tt on the extracted core took 49 s there, for 4.5 us simulated. The run on commit
e5b6705, without the model, took 26.3 minutes and 193.0 CPU minutes on another 8-core machine,
about three times slower, on which this CI would take about 330 CPU minutes, over the budget. The
runs end once settled, between 3.5 us (fast) and 9.5 us (sf), except the stretch run at 1.4 V,
which goes to 12 us, and the stop runs, which end 4 us after EN falls at 5 us. Three quarters of a
whole-pump run goes into evaluating the devices, most of which sit in the six drivers.

`make crossings` and `make offsets` are not part of CI.

## Contents

| Path | Contents |
|---|---|
| circuit/ | one subcircuit a block, the pump core pump_core.sp, and the top cell decant_pump.sp |
| tb/ | ngspice testbenches: load, clockgen, driver, driver_stage1, stage, core, and the parts they share (pump_bench and settle for load and stress, clock_bench for clockgen and the drivers, driver_window for the drivers) |
| pump/ | the pump model, its stage runs and testbench, the records over load, supply and clock, the stress testbench, the netlist flattener and the ngspice runner |
| sizing/ | scripts that make the gm/ID, switch and delay tables, and the tables they made |
| layout/ | the drawing script of the pump core and the script that makes its picture |
| signoff/ | the sign-off configurations of the pump and of the drawn core, the locked limits and the list of open items |
| doc/ | the datasheet with its curves and their generator, the model records, the design review, the design notes and the picture of the drawn core |
| tests/ | unit tests of the measurement code, and their cases |
