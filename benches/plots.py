"""Datasheet plots from a sign-off run's bench output (generator of plots/*.png).

    python benches/plots.py build/signoff/pipra [LOOP_RUN_FOLDER [TITLE]]   (after `make signoff`, `make loop`)

DCO tuning curves at tt (blocks bench: every band at fine 0, 16, 32, 48, 63) and the lock transient at tt
(loop bench: phase error and fine code each reference cycle). Each plot names the run it came from.
"""
import json
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FINE = [0, 16, 32, 48, 63]


def where(f):
    """The run folder as the plot's footer names it: relative to the project when it lies inside."""
    try:
        return str(Path(f).resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(f)


def find(run, bench, corner, name):
    hits = sorted(Path(run).glob(f"**/{bench}/{corner}/**/{name}")) + \
        sorted(Path(run).glob(f"**/{bench}/{corner}/{name}"))
    if not hits:
        raise SystemExit(f"plots: no {name} for {bench} at {corner} under {run}")
    return hits[0]


def tuning(run, out):
    f = find(run, "blocks", "tt", "blocks.json")
    d = json.loads(f.read_text())["dco"]
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for cc, row in sorted(d.items(), key=lambda kv: int(kv[0])):
        ax.plot(FINE, row, marker=".", lw=0.8, color=plt.cm.viridis(int(cc) / 31))
    ax.axhspan(2.5, 3.5, color="0.9", zorder=0, label="required 2.5..3.5 GHz")
    ax.set_xlabel("fine code")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("DCO tuning, 32 coarse bands, tt (transistors)", fontsize=10)
    ax.legend(loc="upper right", fontsize=8)
    fig.text(0.01, 0.01, f"run: {where(f.parent)}", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(out / "dco_tuning_tt.png")


def logic_rows(log):
    """The wrapper's per-cycle LOGIC lines from a loop run's ngspice log (cycle, sec, t', e_q3, fine, coarse,
    locked, lol, rst_n; e_q3, fine and coarse as registered at the previous edge)."""
    rows = []
    for m in re.finditer(r"LOGIC ((?:\S+ ){8}\S+)", Path(log).read_text(errors="replace")):
        f = m.group(1).split()
        rows.append(dict(cyc=int(f[0]), e=int(f[3]) / 8, fine=int(f[4]), locked=int(f[6]), rst_n=int(f[8])))
    return rows


def lock(run, out, title):
    """From a loop bench folder: loop.json of a finished main run, else its main/run.log."""
    j = sorted(Path(run).glob("**/loop.json"))
    if j:
        f = j[0]
        d = json.loads(f.read_text())
        rows = [r for r in d["cycles"] if int(r["rst_n"]) == 1]
    else:
        logs = sorted(Path(run).glob("**/main/run.log"))
        if not logs:
            raise SystemExit(f"plots: no loop run under {run}")
        f = logs[0]
        rows = [r for r in logic_rows(f) if r["rst_n"] == 1]
    lc = next((r["cyc"] for i, r in enumerate(rows) if all(x["locked"] == 1 for x in rows[i:])), -1)
    n = [r["cyc"] for r in rows]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4.5), dpi=100, sharex=True)
    a1.plot(n, [r["e"] for r in rows], lw=0.9)
    a1.axhspan(-2, 2, color="0.9", zorder=0)
    a1.set_ylabel("phase error e (TDC steps)")
    a2.step(n, [r["fine"] for r in rows], where="post", lw=0.9)
    a2.set_ylabel("fine code")
    a2.set_xlabel("reference cycle")
    if lc >= 0:
        for a in (a1, a2):
            a.axvline(lc, color="C3", lw=0.8, ls="--")
    a1.set_title(f"{title} (lock flag from cycle {lc})" if lc >= 0 else f"{title} (no lock flag yet)", fontsize=9)
    fig.text(0.01, 0.01, f"run: {where(f.parent)}", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(out / "lock_transient_tt.png")


def main():
    """plots.py SIGNOFF_RUN [LOOP_RUN [TITLE]]: the tuning curves from the sign-off run's blocks bench at tt,
    the lock transient from a loop bench folder (by default the sign-off run's loop bench at tt)."""
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pipra"
    loop_run = sys.argv[2] if len(sys.argv) > 2 else str(Path(run) / "spec" / "loop" / "tt")
    title = sys.argv[3] if len(sys.argv) > 3 else "Lock transient, transistor loop at tt, N = 12"
    out = Path(__file__).resolve().parent.parent / "plots"
    out.mkdir(exist_ok=True)
    tuning(run, out)
    lock(loop_run, out, title)


if __name__ == "__main__":
    main()
