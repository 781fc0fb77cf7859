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

RESULTS_TABLE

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

One load run at tt (12 us of the whole pump, every node from 0 V) took 128 s of wall time on one
thread of an otherwise idle machine, against a budget of 180 s. A whole `signoff run` makes 33
such transients and took about 11 minutes on 8 cores.

## Contents

| Path | Contents |
|---|---|
| circuit/ | one subcircuit a block, and the top cell decant_pump.sp |
| tb/ | ngspice testbenches: load, clockgen, driver, stage, and the bench shared by load and stress |
| pump/ | the stress testbench, the netlist flattener and the ngspice runner |
| sizing/ | scripts that make the gm/ID, switch and delay tables, and the tables they made |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design review and design notes |
| tests/ | unit tests of the measurement code, and their cases |
