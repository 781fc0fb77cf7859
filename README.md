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

The figures come from the `signoff run` of CI on commit 5e2e367, made in a clean clone with an empty
HOME. The load and stress rows simulate Magic's extraction of the drawn pump core (capacitance only)
with the clock generator, the sequencer and the drivers as schematics. Typical is tt, 1.8 V, 27 C.
Slow is ss, 1.62 V, -40 C with low R and C. Fast is ff, 1.98 V, 125 C with high R and C. The
crossings sf and fs are at 1.62 V, -40 C, with low R and C. The load is 20 uA into 20 pF. Schematic
figures of this circuit are not given.

| Figure | Limit | tt | slow | fast | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Output voltage (V) | at least 4.6 | 6.68 | 5.78 | 7.41 | 5.81 | 5.88 | met |
| Output at VDD 1.62 V, 125 C (V) | at least 4.6 | 5.90 | 5.80 | 5.97 | 5.85 | 5.85 | met |
| Output at VDD 1.62 V, -40 C (V) | at least 4.6 | 5.93 | as above | 6.01 | as above | as above | met |
| Settling to 90 % after clock start (us) | at most 10 | 1.58 | 3.84 | 1.23 | 4.16 | 2.06 | met |
| Ripple, peak to peak (mV) | at most 60 | 9.1 | 10.1 | 10.4 | 9.2 | 12.4 | met |
| Ripple with mismatch, 10 fixed seeds (mV) | at most 60 | 8.87 to 9.18 | | | | | met |
| Supply power (uW) | at most 400, tt | 350 | 283 | 493 | 284 | 287 | met |
| Efficiency (%) | at least 35, tt | 38.2 | 40.8 | 30.1 | 41.0 | 41.0 | met |
| Output at VDD 1.4 V, 20 uA (V) | stretch, at least 4.0, tt | 4.17 | | | | | met, settled at 15 us |
| Model against transistors, 0 to 40 uA (mV) | at most 150 | 21 | 70 | 50 | 134 | 12 | met, model |
| Smallest stage step of the model at 20 uA (V) | at least 1.25, slow and sf | | 1.31 | | 1.31 | | met, model |

At slow, sf and fs the corner's own supply and temperature are those of the 1.62 V, -40 C row.
Supply power and efficiency are judged at tt only, and the other corners are given for reference.
On the extracted core the supply power converges with the simulator step: 349.1, 346.6 and
346.1 uW at maximum steps of 1, 0.2 and 0.05 ns at tt (signoff sim of the load testbench on the
circuit of this commit, design notes), so the signed-off figures are the extracted 1 ns ones, within
1 % of the finest. On the schematic alone the figure does not converge (open item supply_accuracy).
Of the 350 uW at tt, the clock generator, the sequencer and the drivers drew 298 uW through their
strap (supply_logic_uw) and the stages 52 uW (supply_pump_uw). The bypasses, ties and sequencer
cost about 0.9 points of efficiency at tt against the 39.1 % of the circuit before them.

The stress figures come from the same sign-off run, worst over the five corners, 0 and 20 uA and
both temperature ends. Every stress run lowers EN once the output has settled and runs 5 us more,
and the restart runs, at 20 uA and each corner's own temperature, raise EN again 2 us after it
fell. The extracted netlist is flat, and the devices are named here from its nets.

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gate-source, gate-drain or gate-well voltage (V) | at most 5.5 | 4.70 | stage-3 pump-node tie, 23 ns after EN fell, fast, -40 C, no load | met |
| Drain-source voltage (V) | at most 10.5 | 5.39 | stage-3 bypass-gate cascode as EN falls, fast, -40 C, no load | met |
| Output 5 us after EN falls, from VDD (V) | at most 0.3 | 0.08 | sf, -40 C, 20 uA | met |
| Output 10 us after a restart, over its value before EN fell | at least 0.9 | 1.00 | every corner | met |
| Junction forward bias, start-up and steady state, forward_v (V) | at most 0.3 | 1.15 | stage-3 pump node over its transfer well as stage 3 is released, fast, -40 C, no load (0.85 to 1.15 V at every corner) | missed, open |
| Junction forward bias in the 5 us after EN falls (V) | at most 0.3 | 0.76 | stage-3 latch, fs, -40 C, no load (0.29 to 0.76 V) | missed, open |
| Junction forward bias over a restart (V) | at most 0.3 | 1.12 | stage-3 pump node over its transfer well as stage 3 is released again, slow, 20 uA (0.91 to 1.12 V) | missed, open |
| Junction forward bias in steady state (V) | 0.3, within forward_v | 0.37 | stage-1 pump node over its switched well, fast, -40 C, no load | missed, open |
| Voltage across one MIM capacitor (V) | 5.0 kit model range | 4.06 | stage-2 pump capacitor as EN falls, fast, 125 C, no load | inside |
| Largest voltage on a core 01v8 device, core_v (V) | 1.95 kit model range | 2.63 | clock-generator NAND stack at power-up, fast, -40 C, no load | recorded, no limit |

The bypasses keep the stage nodes in order while EN is low and at power-up until stage 1 runs, and
the latch inversion of the circuit before them is gone. Three cases still forward-bias. A released
stage starts with its output equal to its input, so its first cycles swing its pump nodes about
VDD away from where the wells are set for, and the transfer-well selectors and the switched wells
lag them (1.15 V). While stage 1 charges the output through the stage-2 and stage-3 bypasses, the drop
across the stage-2 bypass puts n2 under n1, the reference of stage 3 (0.85 to 0.90 V at 125 C).
After EN falls, the stage-3 latch is left above its falling input at fs (0.76 V), and elsewhere
the worst junction is 0.29 to 0.47 V, most of it a driver's starved-stage node under ground as EN
falls. The design notes record the attempts. The core devices of the clock generator and drivers
see up to 2.63 V, against the kit's 1.95 V model range, at power-up, as before, which points at the
model (design notes).

The drawn core covers 105890 um2 (LVS figure pump_core.area_um2), against 86674 um2 before the
bypasses. Its own configuration, signoff/pump_core.toml, passes DRC in the kit's KLayout deck and in
Magic, LVS, and the core testbench at all five corners, and its planted fault is caught.

### EN

While EN is low the sequencer holds every stage: its drivers keep both plates and both enables
low, its bypass is on, its pump nodes are tied to its input and its level-shifter latch is pinned.
The clock generator parks both phases low, so nothing switches. The three bypasses then hold n1,
n2 and VOUT at VDD, less their drop under a load.

When EN rises, the sequencer releases stage 1 after 151 to 292 ns, stage 2 a further 323 to 631 ns
later and stage 3 as long again (the five corners, sequencer testbench in the same run), so that
each stage has built its step before the level shifter above it sees an edge. The output then
settles as in the table above.

When EN falls, every stage is held within 1.5 to 2.8 ns. The bypass gates are clamped about two
thresholds under their outputs while the chain is high, so the chain empties through the bypasses
into VDD, the output first. In the stress runs of the same CI run the output fell from 6.65 V to
2.30 V within 100 ns and to 1.76 V, VDD less the bypass drops, within 1 us (tt, 125 C, 20 uA), and
from 7.65 V to 2.20 V and to VDD within 1 us (fast, -40 C, no load). Five microseconds after EN
falls it lies within 0.08 V of VDD at every corner, both loads and both temperature ends.

### Block testbenches
### Block testbenches

Each block has a short testbench. The clock generator's gap and the driver's window margins are
rows of the project's configuration, at every corner and with 10 fixed-seed mismatch samples at tt,
and so are the sequencer's release gap and hold delay, at every corner. The sequencer rows come
from the CI run on commit 5e2e367, at tt; over the five corners stage 1 is released 151 to 292 ns
after EN, the gap is 323 to 631 ns and the hold delay 1.5 to 2.8 ns.
The driver_stage1 testbench loads the driver with the two pump capacitors of a stage-1 plate, and
its window margins are rows at every corner without mismatch samples.
The other figures have no row. These tt figures come from `signoff sim` runs of each testbench on
the schematic, made after the changes they describe (stage 3 at a fixed input with 20 uA out).

| Testbench | Figure | tt | Budget |
|---|---|---|---|
| clockgen | both-high gap at q1 and q2 (ns) | 1.53 / 1.49 | 0.5 to 4 |
| clockgen | largest junction forward bias, steady (V) | 0.16 | at most 0.3 |
| clockgen | highest phase while EN is low (V) | 0.00 | VSS |
| sequencer | EN rising to stage 1 released (ns) | 191 | |
| sequencer | gap between two stage releases (ns) | 409 | at least 200, row release_gap |
| sequencer | EN falling to every stage held (ns) | 1.90 | at most 5, row hold_delay |
| sequencer | supply current, EN high / EN low (nA) | 1.5 / 0.47 | |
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
make test     # unit tests, the pump core's GDS, then signoff run on every configuration in signoff/, side by side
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
resistance. The design notes describe the drawing and give its figures. `signoff/pump_stages.toml`
runs the stage runs that the model is fitted to (`pump/stages.py`) on the extracted core at slow and
sf for the row stage_step, with the model's planted fault, a stage-3 transfer gate tied to the
output in the drawing and the schematic alike; the pump's configuration judges the same step from
its model testbench.

`make load CORNER=slow` runs another corner. `make blocks` runs the short testbenches of the clock
generator, a driver and a stage, and `make tables` remakes the sizing tables in `sizing/tables/`.

`make crossings` runs the clock generator, driver and stage testbenches at the crossings that the
ranges allow outside the locked corners (ff at 1.62 V and 125 C, sf and fs at 125 C, ss with high R
and C, ff with low R and C), from `tb/crossings.toml`. Its results are in the design notes.

`make offsets` runs the stress testbench at fast, -40 C, no load, with every node that only MIM
capacitors touch started 1 V off its divided value in either direction. Its results are in the
design notes.

`make ramps` runs the whole pump while the supply rises from 0 V over 10 us, with EN held low and
with EN following the supply, at tt and fast, at 0 and 20 uA, from `tb/ramps.toml` and
`pump/ramp.py`. Its results, failures included, are in the design notes: the pump starts in every
case, and junctions forward-bias by 0.46 to 1.04 V, so the target ends with an error.

The load testbench also prints the split of supply power. supply_logic_uw is the power drawn
through the 1 ohm supply strap of the clock generator and the six drivers, so it includes the
charge they move through the pump capacitors' bottom plates, their own switching and the strap's
loss. supply_pump_uw is the rest, drawn by stage 1's input, stage 2's gate-drive reference and the
wells. The load and stress testbenches settle a run once the output has moved by no more than 0.2 %
over its last microsecond, checked every quarter microsecond from 3 us, and at 12 us at the latest
(20 us under 1.5 V of supply). The stress testbench then lowers EN and runs 5 us more, or, in a
restart run, raises EN again 2 us after it fell and runs until the output has settled again, 10 us
at most.
The load testbench prints an error and no figure when the output still moves by more than 1 % over
its last microsecond.

The whole CI must stay under 200 CPU minutes and 30 minutes on 8 cores, and it does not (open item
cpu_margin): the CI run on commit 5e2e367 took 36.4 minutes and 209 CPU minutes (user and system
time of the whole run, including every child process, `/usr/bin/time -v`) on its 8-core machine,
against 23.4 minutes and 112 CPU minutes for the circuit before the bypasses. KLU was not adopted:
over 22 load runs of a whole sign-off with `[spice] options = "klu"` it moved the output by up to
2.7 mV, the ripple by up to 9.7 % and the supply power by up to 0.23 % against the CI run, more than
the 1 mV and 0.1 % it had to keep (design notes).

`make signoff` runs the configurations side by side. The pump's rows hold 23 load runs, 20 stress
runs with the stop, 5 restart runs, the model testbench at five corners (its whole-pump staircase
runs beside its stage runs, one thread each, and its fitted step gives the row stage_step) and the
block testbenches. The stage-run configuration runs the stages testbench at slow and sf, then its
planted fault on a transfer gate, which reruns it. The drawn core's configuration runs its checks of
the drawing and the core testbench. The load run at tt settles at 4.25 us, the slowest load runs at
sf and slow at 8 to 8.5 us, and the stretch run at 1.4 V at 15 us.

signoff gives each run of a testbench 30 minutes, each stress run 60, and the model testbench and
the stage runs 90, since they run while every core is loaded (design notes, the model testbench ran
past its time-out, and the whole CI ran past its 2 hours). On a slower 8-core machine of the same
kind the CI run on commit 5eada24 took 103.4 minutes and 624 CPU minutes, and the one on commit
d61e4f0 ran past CI's 2 hours. With the configurations side by side the CI run on commit f5240da
took 74.0 minutes and 530 CPU minutes there, and the model testbench at sf, the last run
to end, took 41.5 minutes. The datasheet's table and curves made from the CI runs on commits
57a0e97 and f5240da are those of the CI run on commit 5e2e367.

`make crossings`, `make offsets`, `make ramps` and `make records` are not part of CI.

## Contents

| Path | Contents |
|---|---|
| circuit/ | one subcircuit a block (clock generator, sequencer, driver, stage, transfer pair, capacitors), the pump core pump_core.sp, and the top cell decant_pump.sp |
| tb/ | ngspice testbenches: load, clockgen, sequencer, driver, driver_stage1, stage, core, and the parts they share (pump_bench and settle for load and stress, clock_bench for clockgen and the drivers, driver_window for the drivers), and the configurations of make crossings, make records and make ramps |
| pump/ | the pump model, its stage runs and testbench, the records over load, supply and clock, the stress and supply-ramp testbenches, the netlist flattener and the ngspice runner |
| sizing/ | scripts that make the gm/ID, switch and delay tables, and the tables they made |
| layout/ | the drawing script of the pump core and the script that makes its picture |
| signoff/ | the sign-off configurations of the pump, of the drawn core and of the model's stage runs, the locked limits and the list of open items |
| doc/ | the datasheet with its curves and their generator, the model records, the design review, the design notes and the picture of the drawn core |
| tests/ | unit tests of the measurement code and of the parts that the stage-run configuration repeats from the pump's, and their cases |
