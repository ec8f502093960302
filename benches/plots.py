"""Datasheet plots from a sign-off run's bench output (generator of plots/*.png).

    python benches/plots.py [build/signoff/pipra]   (after `make signoff`)

DCO tuning curves at tt (blocks bench: every band at fine 0, 16, 32, 48, 63), the lock transients at tt, ss
and ff (loop bench: the pin phase and the fine code each tracking cycle) and the model's response to the
same step from the same state beside each (loop bench, loop.json's "model"). Each plot names its run.
"""
import json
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


def lock(run, out):
    """The loop bench's runs at tt, ss and ff (loop_step.json in each corner's folder): the pin phase
    t_ref - t_p0 at each tracking reference edge from the T/16 step on, and the fine code."""
    runs = []
    for corner in ("tt", "ss", "ff"):
        hits = sorted(Path(run).glob(f"**/loop/{corner}/loop_step.json"))
        if hits:
            runs.append((corner, hits[0]))
    if not runs:
        raise SystemExit(f"plots: no loop_step.json under {run}")
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4.5), dpi=100, sharex=True)
    for corner, f in runs:
        d = json.loads(f.read_text())
        n = list(range(1, len(d["pin_phase_ps"]) + 1))
        lc = next((i + 1 for i in range(len(n)) if all(d["locked"][i:])), -1)
        line, = a1.plot(n, d["pin_phase_ps"], lw=0.9, label=f"{corner} (lock flag from cycle {lc})")
        full = f.parent / "loop.json"
        m = json.loads(full.read_text()).get("model") if full.exists() else None
        if m:
            a1.plot(n, m["pin_phase_ps"], lw=0.8, ls="--", color=line.get_color(),
                    label=f"{corner} model from the same state (S-1: {m['step_err_pct']:.1f} %)")
        a2.step(n, d["fine"], where="post", lw=0.9, label=corner)
    a1.axvspan(len(n) - 40 + 0.5, len(n) + 0.5, color="0.92", zorder=0)
    a1.set_ylabel("t_ref - t_p0 at the pins (ps)")
    a1.legend(fontsize=7)
    a2.set_ylabel("fine code")
    a2.set_xlabel("tracking cycle (reference phase stepped by T/16 at cycle 1; grey: the judged window)")
    a1.set_title("Lock transient, transistor loop, N = 12, 3.0 GHz", fontsize=9)
    fig.text(0.01, 0.01, f"run: {where(Path(run))}", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(out / "lock_transient.png")


def main():
    """plots.py [SIGNOFF_RUN]: the tuning curves from the sign-off run's blocks bench at tt and the lock
    transients from its loop bench at every corner."""
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pipra"
    out = Path(__file__).resolve().parent.parent / "plots"
    out.mkdir(exist_ok=True)
    tuning(run, out)
    lock(run, out)


if __name__ == "__main__":
    main()
