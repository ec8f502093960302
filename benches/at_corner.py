#!/usr/bin/env python3
"""Run a bench script at one corner outside sign-off, with the environment a command bench gets from it.

    python3 benches/at_corner.py CORNER RUNDIR -- python3 benches/spacing_rank.py

For the scripts that sign-off does not run (benches/spacing_rank.py, DR-10's ranking) and for a part of a
bench run by hand. It writes RUNDIR/header.sp (the corner's models, seed, temperature, vdd, kr, kc, from the
locked limits' corners: signoff/pipra.limits.toml) and RUNDIR/netlist.sp (the leaf cells of signoff/pipra.toml's
[library] from analog/), sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD,
SIGNOFF_TEMP, SIGNOFF_KR, SIGNOFF_KC and SIGNOFF_SEED, and runs the command from the project's root. A
sign-off run (`signoff sim signoff/pipra.toml BENCH --corner C`) stays the way to run a listed bench.
"""
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = {"tt": "TT", "ss": "SS", "ff": "FF"}


def main():
    if len(sys.argv) < 5 or "--" not in sys.argv:
        raise SystemExit("usage: at_corner.py CORNER RUNDIR -- COMMAND ...")
    corner, rundir = sys.argv[1], Path(sys.argv[2]).resolve()
    cmd = sys.argv[sys.argv.index("--") + 1:]
    lim = tomllib.loads((ROOT / "signoff/pipra.limits.toml").read_text())
    cfg = tomllib.loads((ROOT / "signoff/pipra.toml").read_text())
    row = next((c for c in lim["corner"] if c["name"] == corner), None)
    if row is None or corner not in MODELS:
        raise SystemExit(f"at_corner: no corner {corner} in signoff/pipra.limits.toml")
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = pdk / "asap7/models/ngspice" / f"7nm_{MODELS[corner]}.pm"
    if not models.exists():
        raise SystemExit(f"at_corner: {models} is missing")
    kr, kc = row["params"]["kr"], row["params"]["kc"]
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "header.sp").write_text(f"* {corner}\n.include {models}\n.option seed=1\n.temp {row['temp']}\n"
                                      f".param vdd={row['vdd']}\n.param kr={kr}\n.param kc={kc}\n")
    cells = cfg["library"]["cells"]
    (rundir / "netlist.sp").write_text("\n".join((ROOT / "analog" / f"{c}.sp").read_text() for c in cells))
    env = dict(os.environ, SIGNOFF_HEADER=str(rundir / "header.sp"), SIGNOFF_NETLIST=str(rundir / "netlist.sp"),
               SIGNOFF_DIR=str(rundir), SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(row["vdd"]),
               SIGNOFF_TEMP=str(row["temp"]), SIGNOFF_KR=str(kr), SIGNOFF_KC=str(kc), SIGNOFF_SEED="1")
    sys.exit(subprocess.call(cmd, cwd=ROOT, env=env))


if __name__ == "__main__":
    main()
