#!/usr/bin/env python3
# =============================================================================
# rate_probe.py: ngspice transient rate on ASAP7 inverter chains
# =============================================================================
import re
import subprocess
import sys
import tempfile
from pathlib import Path

MODELS = "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"


def chain_deck(stages, stop_ns):
    lines = [f"rate probe, {2 * stages} devices",
             f".include {MODELS}",
             ".temp 25",
             "vdd vdd 0 0.7",
             "vin in 0 pulse(0 0.7 10p 10p 10p 146p 312.5p)"]
    previous = "in"
    for index in range(stages):
        node = f"n{index}"
        lines.append(f"Nn{index} {node} {previous} 0 0 nmos_lvt l=20n nfin=2")
        lines.append(f"Np{index} {node} {previous} vdd vdd pmos_lvt l=20n nfin=2")
        lines.append(f"c{index} {node} 0 0.3f")
        # restart every tenth stage from the source so every device switches
        previous = "in" if index % 10 == 9 else node
    lines += [".options method=trap",
              ".control",
              f"tran 1p {stop_ns}n",
              "rusage all",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def measure(stages, stop_ns):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder)
        (path / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")
        (path / "rate.sp").write_text(chain_deck(stages, stop_ns))
        log = subprocess.run(["ngspice", "-b", "rate.sp"], cwd=path,
                             capture_output=True, text=True, check=True).stdout
    figures = {}
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"),
                         ("iterations", r"Transient iterations\s*=\s*(\d+)"),
                         ("seconds", r"Transient analysis time\s*=\s*([\d.eE+-]+)")):
        found = re.search(pattern, log)
        if not found:
            sys.exit(f"rate probe: no '{key}' in the ngspice log")
        figures[key] = float(found.group(1))
    devices = 2 * stages
    figures["devices"] = devices
    figures["points_per_s"] = figures["points"] / figures["seconds"]
    figures["ms_per_point"] = 1e3 * figures["seconds"] / figures["points"]
    figures["us_per_eval"] = 1e6 * figures["seconds"] / (figures["iterations"] * devices)
    return figures


def main():
    for stages in (75, 150, 250):
        result = measure(stages, 2)
        print(f"devices {result['devices']:4d}  points {result['points']:6.0f}  "
              f"points/s {result['points_per_s']:7.0f}  ms/point {result['ms_per_point']:6.3f}  "
              f"iterations/point {result['iterations'] / result['points']:4.2f}  "
              f"us/evaluation {result['us_per_eval']:5.2f}")


if __name__ == "__main__":
    main()
