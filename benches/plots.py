"""Datasheet plots from a sign-off run's bench output (generator of plots/*.png).

    python benches/plots.py [build/signoff/pipra ["CI run of COMMIT (DATE)"]]   (after `make signoff`)

DCO tuning curves at tt, ss and ff (blocks bench: every band at fine 0, 16, 32, 48, 63), phase noise by
source at ss (the blocks bench's noise budget, an estimate), the spacing errors over the seeds at every corner
(spacing bench), the lock transients at tt, ss and ff (loop bench: the pin phase and the fine code each tracking cycle) and the model's response to the
same step from the same state beside each (loop bench, loop.json's "model"). Each plot names its run.
"""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FINE = [0, 16, 32, 48, 63]


RUN_NAME = None      # the run's name for the footers (the second argument), else its folder


def where(f):
    """The run as the plot's footer names it: its name when given, else its folder, relative to the project
    when it lies inside."""
    if RUN_NAME:
        return RUN_NAME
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
    """The DCO's 32 bands at fine 0, 16, 32, 48, 63 at tt, ss and ff (blocks bench), side by side."""
    fig, axs = plt.subplots(1, 3, figsize=(9, 3.6), dpi=100, sharey=True)
    for ax, corner in zip(axs, ("tt", "ss", "ff")):
        f = find(run, "blocks", corner, "blocks.json")
        d = json.loads(f.read_text())["dco"]
        for cc, row in sorted(d.items(), key=lambda kv: int(kv[0])):
            ax.plot(FINE, row, marker=".", ms=3, lw=0.7, color=plt.cm.viridis(int(cc) / 31))
        ax.axhspan(2.5, 3.5, color="0.9", zorder=0, label="required 2.5..3.5 GHz")
        ax.set_xlabel("fine code")
        ax.set_title(f"{corner}", fontsize=9)
    axs[0].set_ylabel("frequency (GHz)")
    axs[0].legend(loc="upper right", fontsize=7)
    fig.suptitle("DCO tuning, 32 coarse bands (transistors; colour: band 0 dark to 31 light)", fontsize=10)
    fig.text(0.01, 0.01, f"run: {where(Path(run))}", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(out / "dco_tuning.png")


def noise(run, out):
    """Phase noise by source at ss: the blocks bench's noise budget (blocks.json's "noise", an estimate)."""
    f = find(run, "blocks", "ss", "blocks.json")
    nz = json.loads(f.read_text()).get("noise")
    if not nz:
        raise SystemExit(f"plots: {f} holds no noise budget")
    import noise_meas
    noise_meas.plot_noise(nz, str(out / "phase_noise_ss.png"), where(f.parent))


def spacing(run, out):
    """The spacing bench's 160 adjacent-pair errors (20 seeds x 8 pairs) at each corner (spacing.json)."""
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    bins = [x * 0.5 for x in range(-16, 17)]
    for corner in ("tt", "ss", "ff"):
        f = find(run, "spacing", corner, "spacing.json")
        d = json.loads(f.read_text())
        errs = [x for row in d["err_ps"] for x in row]
        ax.hist(errs, bins=bins, histtype="step", lw=1.2,
                label=f"{corner}: sigma {d['sigma_ps']:.2f} ps, worst {d['err_max_ps']:.2f} ps")
    for x in (-4, 4):
        ax.axvline(x, color="0.5", ls="--", lw=0.8)
    ax.set_xlabel("t(p[k+1]) - t(p[k]) - T/8 (ps), limit +-4 ps")
    ax.set_ylabel("pairs")
    ax.set_title("Adjacent-phase spacing error, 20 seeds x 8 pairs, 3.0 GHz (transistors)", fontsize=9)
    ax.legend(fontsize=7)
    fig.text(0.01, 0.01, f"run: {where(Path(run))}", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(out / "spacing.png")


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
    """plots.py [SIGNOFF_RUN [RUN_NAME]]: the tuning curves (blocks bench, every corner), phase noise by source (blocks
    bench at ss), the spacing errors (spacing bench) and the lock transients (loop bench, every corner)."""
    global RUN_NAME
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pipra"
    RUN_NAME = sys.argv[2] if len(sys.argv) > 2 else None
    out = Path(__file__).resolve().parent.parent / "plots"
    out.mkdir(exist_ok=True)
    tuning(run, out)
    noise(run, out)
    spacing(run, out)
    lock(run, out)


if __name__ == "__main__":
    main()
