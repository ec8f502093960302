#!/usr/bin/env python3
"""Run a bench script outside sign-off at a corner or a crossing, with the environment sign-off gives it:
    python3 benches/at_corner.py CORNER RUNDIR -- python3 benches/spacing_rank.py
"""
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = {"tt": "TT", "ss": "SS", "ff": "FF"}
# the crossings of the specification's ranges: a corner's devices with another corner's end of one range
CROSSINGS = {
    "sc": ("ss", {"temp": "ff"}),                  # slow and cold
    "fh": ("ff", {"vdd": "ss", "temp": "ss"}),     # fast and hot at low supply
    "sp": ("ss", {"params": "ff"}),                # slow devices, passives at the low end
    "fp": ("ff", {"params": "ss"}),                # fast devices, passives at the high end
}


def corner_row(lim, name):
    """The corner's row of the locked limits, or a crossing's: its devices' row with the named values
    taken from the other corners' rows."""
    rows = {c["name"]: c for c in lim["corner"]}
    if name in CROSSINGS:
        base, take = CROSSINGS[name]
        row = dict(rows[base], name=name)
        for key, src in take.items():
            row[key] = rows[src][key]
        return row, base
    if name not in rows or name not in MODELS:
        raise SystemExit(f"at_corner: no corner {name} in signoff/pipra.limits.toml, and no crossing "
                         f"({', '.join(CROSSINGS)})")
    return rows[name], name


def main():
    if len(sys.argv) < 5 or "--" not in sys.argv:
        raise SystemExit("usage: at_corner.py CORNER RUNDIR -- COMMAND ...")
    corner, rundir = sys.argv[1], Path(sys.argv[2]).resolve()
    cmd = sys.argv[sys.argv.index("--") + 1:]
    lim = tomllib.loads((ROOT / "signoff/pipra.limits.toml").read_text())
    cfg = tomllib.loads((ROOT / "signoff/pipra.toml").read_text())
    row, devices = corner_row(lim, corner)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = pdk / "asap7/models/ngspice" / f"7nm_{MODELS[devices]}.pm"
    if not models.exists():
        raise SystemExit(f"at_corner: {models} is missing")
    kr, kc = row["params"]["kr"], row["params"]["kc"]
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "header.sp").write_text(f"* {corner}: {devices} devices\n.include {models}\n.option seed=1\n"
                                      f".temp {row['temp']}\n.param vdd={row['vdd']}\n.param kr={kr}\n"
                                      f".param kc={kc}\n")
    cells = cfg["library"]["cells"]
    (rundir / "netlist.sp").write_text("\n".join((ROOT / "analog" / f"{c}.sp").read_text() for c in cells))
    env = dict(os.environ, SIGNOFF_HEADER=str(rundir / "header.sp"), SIGNOFF_NETLIST=str(rundir / "netlist.sp"),
               SIGNOFF_DIR=str(rundir), SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(row["vdd"]),
               SIGNOFF_TEMP=str(row["temp"]), SIGNOFF_KR=str(kr), SIGNOFF_KC=str(kc), SIGNOFF_SEED="1",
               PIPRA_DEVICES=devices)
    sys.exit(subprocess.call(cmd, cwd=ROOT, env=env))


if __name__ == "__main__":
    main()
