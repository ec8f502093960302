"""Datasheet plots from a sign-off run's bench output (generator of plots/*.png).

    python benches/plots.py build/signoff/pipra     (after `make signoff`)

DCO tuning curves at tt (blocks bench: every band at fine 0, 16, 32, 48, 63) and the lock transient at tt
(loop bench: phase error and fine code each reference cycle). Each plot names the run it came from.
"""
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FINE = [0, 16, 32, 48, 63]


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
    fig.text(0.01, 0.01, f"run: {f.parent}", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(out / "dco_tuning_tt.png")


def lock(run, out):
    f = find(run, "loop", "tt", "loop.json")
    d = json.loads(f.read_text())
    rows = [r for r in d["cycles"] if int(r["rst_n"]) == 1]
    n = [r["cyc"] for r in rows]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    a1.plot(n, [r["e"] for r in rows], lw=0.9)
    a1.axhspan(-2, 2, color="0.9", zorder=0)
    a1.set_ylabel("phase error e (TDC steps)")
    a2.step(n, [r["fine"] for r in rows], where="post", lw=0.9)
    a2.set_ylabel("fine code")
    a2.set_xlabel("reference cycle")
    lc = d["result"]["lock_cycle"]
    if lc >= 0:
        for a in (a1, a2):
            a.axvline(lc, color="C3", lw=0.8, ls="--")
    a1.set_title(f"Lock transient, transistor loop at tt, N = 12 (lock flag from cycle {lc})", fontsize=10)
    fig.text(0.01, 0.01, f"run: {f.parent}", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(out / "lock_transient_tt.png")


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pipra"
    out = Path(__file__).resolve().parent.parent / "plots"
    out.mkdir(exist_ok=True)
    tuning(run, out)
    lock(run, out)


if __name__ == "__main__":
    main()
