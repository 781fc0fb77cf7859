"""Supply-ramp testbench: the whole pump while the supply rises slowly from 0 V, EN held low or following it.

Run by signoff as a command testbench for make ramps. The supply rises to its corner value over
supply_ramp (10 us unless the row gives another). With enable = 1, EN follows the supply and the run
goes on 10 us past the ramp; with enable = 0, EN stays low and the run goes on 4 us past it. It prints
the stress figures over the whole run and the output at its end.
"""

import os
import sys
from pathlib import Path

from pump import netlist, spice, stress

AFTER_S = {True: 10e-6, False: 4e-6}


def main():
    header, cells, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and cells and folder):
        print("ramp: run by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR", file=sys.stderr)
        return 2
    if os.environ.get("SIGNOFF_ENABLE") not in ("0", "1"):
        print("ramp: the row must give enable = 0 or 1", file=sys.stderr)
        return 2
    enabled = os.environ["SIGNOFF_ENABLE"] == "1"
    ramp_s = stress.spice_number(os.environ.get("SIGNOFF_SUPPLY_RAMP", "10u"))
    if "SIGNOFF_ILOAD" not in os.environ:
        print("ramp: the row must give iload", file=sys.stderr)
        return 2

    text = "\n".join(Path(path).read_text() for path in (cells, stress.TOP))
    label, nodes, top = stress.device_under_test(stress.BENCH.read_text())
    devices = netlist.flatten(text, top, label, nodes)
    watched = stress.pairs(devices)
    saved = sorted({node for _, _, _, plus, minus in watched for node in (plus, minus)} - {"0"} | {"vout", "vdd", "en"})

    # EN rises with the supply, or long after the run
    enable = f"enable_at=0 enable_rise={ramp_s:g}" if enabled else "enable_at=1"
    body = "\n".join([
        "* decant-pump supply-ramp testbench",
        f".include {header}",
        f".include {cells}",
        f".include {stress.TOP}",
        f".include {stress.BENCH}",
        f".param supply_ramp={ramp_s:g} {enable} run_limit={ramp_s + AFTER_S[enabled]:g} after_s=0",
        ".save " + " ".join(f"v({node})" for node in saved),
        ".control",
        "set filetype=binary",
        "set num_threads=1",
        "run",
        "write ramp.raw",
        ".endc",
    ])
    spice.run(body, folder, "ramp")
    waves = spice.read_raw(Path(folder) / "ramp.raw")
    time = waves["time"]
    if time[-1] < ramp_s + AFTER_S[enabled] - 1e-9:
        raise spice.SimulationError(f"the run ends at {time[-1]:g} s, before its stop")
    found = stress.worst(watched, waves, time)

    print(f"devices = {len(devices)}")
    print(f"# supply ramps over {ramp_s * 1e6:g} us, EN " + ("follows it" if enabled else "stays low"))
    for figure in ("gate", "drain", "forward", "forward_steady", "core"):
        value, path, pair, when = found[figure]
        print(f"{figure}_v = {value:.4f}")
        print(f"# worst {figure}: {pair} of {path}, {value:.3f} V at {when * 1e6:.3f} us")
    print(f"vout_end_v = {waves['v(vout)'][-1]:.4f}")
    print(f"vdd_end_v = {waves['v(vdd)'][-1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
