# decant-pump

decant-pump is a charge pump for SKY130 microcontrollers. It lifts the 1.62 to 1.98 V core supply
past 4.6 V at 20 uA to feed a flash or EEPROM program path, from -40 to 125 C. It is the
PMOS-switching dual-path pump of Lee and Chung ("Complementary Dual-Path Charge Pump with High
Pumping Efficiency in Standard CMOS Logic Technology", section II) in three stages. Each stage has
two pump nodes driven by opposite clock phases, every switch is a g5v0d10v5 PMOS, and the transfer
gates are cross-driven by the other path, so no switch loses a threshold. The precharge gates are
driven from the node one step below the stage input through a capacitive level shifter, which keeps
every oxide within two stage steps. The pump capacitors are cap_mim_m3_1.

```
 CLK ──► pump_clockgen ──► q1, q2 (never low together; EN low parks both high)
                              │
                              ▼
                   6 x pump_driver ──► plates ──► 5 pF pump capacitors
                              └──► enables e = NOR(q, plate)
                                            │
 VDD = n0 ─► stage 1 ─► n1 ─► stage 2 ─► n2 ─► stage 3 ─► VOUT ─► 20 pF + 20 uA (testbench)
 ref:        VSS              VDD              n1
```

| Port | Direction | Function |
|---|---|---|
| VDD | supply | core supply, 1.62 to 1.98 V, also the input of stage 1 |
| VSS | supply | ground and substrate |
| CLK | input | 20 MHz clock, VDD levels |
| EN | input | high runs the pump, low parks both phases high |
| VOUT | output | pumped output |

The core devices of the clock generator and drivers are specified by the kit to 1.95 V, 30 mV
under the 1.98 V corner of the supply range.

## Results

Every figure below comes from the schematic (transistor netlists with junction areas and estimated
wire loads, no extracted layout), from the `signoff run` that CI made on commit 6db6a67. Typical is
tt, 1.8 V, 27 C. Slow is ss, 1.62 V, -40 C with low R and C. Fast is ff, 1.98 V, 125 C with high R
and C. The load is 20 uA into 20 pF.

| Figure | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Output voltage (V) | at least 4.6 | 6.72 | 5.86 | 7.37 | met |
| Output at VDD 1.62 V, worse of -40 and 125 C (V) | at least 4.6 | 5.93 | 5.86 | 6.00 | met |
| Settling to 90 % after clock start (us) | at most 10 | 2.31 | 6.96 | 1.61 | met |
| Ripple, peak to peak (mV) | at most 60 | 10.6 | 10.4 | 14.6 | met |
| Ripple with mismatch, 10 fixed seeds (mV) | at most 60 | 10.3 to 11.4 | | | met |
| Supply power (uW) | at most 400, tt | 270 | 267 | 463 | met |
| Efficiency (%) | at least 35, tt | 49.7 | 44.0 | 31.8 | met |
| Gate-source, gate-drain or gate-well voltage, 0 and 20 uA, -40 and 125 C (V) | at most 5.5 | 4.22 | 3.97 | 4.63 | met |
| Drain-source voltage, same runs (V) | at most 10.5 | 3.71 | 3.35 | 4.08 | met |
| Output at VDD 1.4 V, stretch (V) | at least 4.0 | 4.68 | | | met |
| Junction forward bias after EN falls, 20 uA (V) | at most 0.3 | 0.90 | | | missed, open |
| Model against transistors (mV) | at most 150 | | | | not built |

Supply power and efficiency are judged at tt only. The fast-corner figures are given for reference.
The simulated supply power at tt lies near 290 uW with maximum steps of 1 and 0.1 ns and near
340 uW with 0.2 and 0.5 ns (see the design notes), so those two figures carry that uncertainty. The stress testbench also
measures junction forward bias, which no locked row judges: up to 1.43 V during start-up (fast,
-40 C, no load) and 0.60 V in steady state, against 0.3 V for no forward-biased well. Both stand in
`signoff/pending` with the other open items. The verdict of that run was SIGNOFF OPEN: every
row that failed is on the pending list, and nothing is signed off yet.

### Block testbenches

Each block has a short testbench with no locked row. These figures come from `make blocks` at tt on
the schematic (stage 3 at a fixed input with 20 uA out).

| Testbench | Figure | tt | Budget |
|---|---|---|---|
| clockgen | both-high gap at q1 and q2 (ns) | 1.49 / 1.51 | 0.5 to 4 |
| clockgen | lowest phase while EN is low (V) | 1.80 | VDD |
| driver | plate edge, rise / fall, 10 to 90 % (ns) | 4.10 / 5.08 | |
| driver | window opens after the plate reaches 10 % (ns) | 1.70 | above 0 |
| driver | window closes before the plate leaves 10 % (ns) | 3.44 | above 0 |
| driver | driver power, own logic, 20 MHz (uW) | 6.26 | |
| stage | step out - in (V) | 1.66 | |
| stage | reverse charge per cycle (% of forward) | 0.001 | at most 10 |
| stage | largest junction forward bias, steady (V) | 0.25 | at most 0.3 |
| stage | precharge gate charge per path (fF) | 36.5 | at most 50 |
| stage | top-plate parasitic per pump node (fF) | 92 | at most 120 |

## Tools

The project needs ngspice, the sky130A kit under `PDK_ROOT`, Python 3 with NumPy and pytest, and
`signoff`, the sign-off command installed on the machine. `signoff run` judges every row of the
specification at every corner and prints a verdict as its last line. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

## Running

```
make load     # the whole pump at the typical corner: vout_v, settle_us, ripple_mv, supply_uw, efficiency_pct
make test     # unit tests, then signoff run on every configuration in signoff/
```

`make load CORNER=slow` runs another corner. `make blocks` runs the short testbenches of the clock
generator, a driver and a stage, and `make tables` remakes the sizing tables in `sizing/tables/`.

The load testbench also prints the split of supply power. supply_logic_uw is the power drawn
through the 1 ohm supply strap of the clock generator and the six drivers, so it includes the
charge they move through the pump capacitors' bottom plates, their own switching and the strap's
loss. supply_pump_uw is the rest, drawn by stage 1's input, stage 2's gate-drive reference and the
wells. At tt they are 222 and 41 uW of 263 uW (load testbench, tt, schematic, trapezoidal with
trtol 1). The load testbench prints an error and no figure when the output still moves by more
than 1 % over its last microsecond.

One load run at tt (12 us of the whole pump, every node from 0 V) took 128 s of wall time on one
thread of an otherwise idle machine with ngspice's default truncation-error bound. With trtol 1,
which the load and stress testbenches now use, the same run took 823 s at tt and 872 s at sf on
the shared machine with up to ten simulations on eight cores, about twice the default's cost
there. A whole `signoff run` makes 33 such transients and took about 11 minutes on 8 cores before
that change.

## Contents

| Path | Contents |
|---|---|
| circuit/ | one subcircuit a block, and the top cell decant_pump.sp |
| tb/ | ngspice testbenches: load, clockgen, driver, stage, and the benches they share (pump_bench for load and stress, clock_bench for clockgen and driver) |
| pump/ | the stress testbench, the netlist flattener and the ngspice runner |
| sizing/ | scripts that make the gm/ID, switch and delay tables, and the tables they made |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design review and design notes |
| tests/ | unit tests of the measurement code, and their cases |
