"""ngspice runs for PIPRA's command benches.

A bench writes plain ngspice decks whose `.include MODELS` and `.include CELLS` lines name the corner's
header (models, temperature, vdd, kr, kc from signoff) and the cell netlist (the leaf cells from signoff
plus the parents in analog/ that the decks include themselves). Each deck runs in a folder of its own with
one ngspice thread; a run whose log shows an error, an abort or a missing figure raises SimError, so the
bench exits non-zero (a check that can't run fails).
"""
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"
PARENTS = ["dco.sp", "phsel.sp", "top.sp"]          # included by decks, never listed as cells
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
BAD = re.compile(r"(?i)(^|\s)(error|aborted|timestep too small|singular matrix|"
                 r"no such vector|fatal|could not find)")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimError(RuntimeError):
    pass


# every run of this process: name, CPU seconds of its ngspice, wall seconds and, where the deck prints
# `tran_points`, its time points (for the benches' own rate lines)
RUNS = []

# The loop deck's maximum step at each corner (trap), in ps: the largest at which the whole loop deck
# converges (benches/loop.py; P-4's half-step record in docs/failures.md). The block decks that must show
# they converge at the loop's step (the divider's count, DR-1, the sampler, DR-5) run at it too.
LOOP_STEP_PS = {"tt": 2.5, "ss": 2.5, "ff": 2.5}


def loop_step_ps(corner):
    """The loop's step at a corner; a crossing (benches/at_corner.py) takes its devices' corner's."""
    dev = corner.name if corner.name in LOOP_STEP_PS else os.environ.get("PIPRA_DEVICES", "")
    if dev not in LOOP_STEP_PS:
        raise SimError(f"no loop step chosen for corner {corner.name}")
    return LOOP_STEP_PS[dev]

# the decks of this process that stopped at the loop's step and ran at half of it (run_at_loop_step)
HALF_STEP = []
_RUNS_LOCK = threading.Lock()


class Corner:
    """The corner as signoff hands it to a command bench (SIGNOFF_* variables)."""

    def __init__(self):
        missing = [v for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not os.environ.get(v)]
        if missing:
            raise SimError("run under signoff (signoff sim/run): missing " + ", ".join(missing))
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.kc = float(os.environ.get("SIGNOFF_KC", "1"))
        self.kr = float(os.environ.get("SIGNOFF_KR", "1"))
        self.seed = os.environ.get("SIGNOFF_SEED") or "1"
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.cells = self.dir / "cells_and_parents.spice"
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        for p in PARENTS:
            f = ANALOG / p
            if not f.exists():
                raise SimError(f"parent netlist {f} is missing")
            text += f"\n* parent {p} (included by the bench, not a listed cell)\n" + f.read_text()
        self.cells.write_text(text)


def cpu_s():
    """CPU seconds of every ngspice run of this process so far."""
    with _RUNS_LOCK:
        return sum(r["cpu_s"] for r in RUNS)


def deck(template, **params):
    """Fill a deck: `{name}` fields from params (str.format), then MODELS/CELLS by the runner."""
    text = Path(template).read_text() if isinstance(template, Path) else template
    return text.format(**params) if params else text


def set_params(text, **values):
    """Set `.param name=value` in a plain deck: each name must already be a .param of the deck."""
    for k, v in values.items():
        pat = re.compile(rf"(?im)^(\.param\b.*?\s){re.escape(k)}=\S+")
        if not pat.search(text):
            raise SimError(f"deck has no .param {k}")
        text = pat.sub(lambda m: f"{m.group(1)}{k}={v}", text, count=1)
    return text


def run(corner, name, text, figures=(), may_fail=()):
    """Run one deck in SIGNOFF_DIR/name; return the printed figures and the run folder."""
    d = corner.dir / name
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")
    text = re.sub(r"(?m)^\.include\s+MODELS\s*$", f".include {corner.header}", text)
    text = re.sub(r"(?m)^\.include\s+CELLS\s*$", f".include {corner.cells}", text)
    (d / "deck.sp").write_text(text)
    t0 = time.time()
    with open(d / "run.log", "w") as lf:      # written as it runs, so a long run can be watched
        p = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=d, stdout=lf, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    log = (d / "run.log").read_text(errors="replace")
    m = re.search(r"(?m)^\s*tran_points\s*=\s*([0-9.eE+]+)", log)
    with _RUNS_LOCK:
        RUNS.append(dict(name=name, cpu_s=ru.ru_utime + ru.ru_stime, wall_s=time.time() - t0,
                         points=int(float(m.group(1))) if m else None))
    bad = [ln for ln in log.splitlines() if BAD.search(ln) and "warning" not in ln.lower()]
    if p.returncode != 0 or bad:
        raise SimError(f"{name}: ngspice exit {p.returncode}; {bad[:3]} (see {d / 'run.log'})")
    got = {}
    for ln in log.splitlines():
        m = FIGURE.match(ln)
        if m:
            got[m.group(1).lower()] = float(m.group(2))
    for f in figures:
        if f not in got or (not math.isfinite(got[f]) and f not in may_fail):
            if f in may_fail:
                got.setdefault(f, float("nan"))
                continue
            raise SimError(f"{name}: figure {f} not printed (see {d / 'run.log'})")
    return got, d


def run_at_loop_step(corner, name, make_text, figures=()):
    """Run a block deck at the loop's step; if ngspice stops there with "timestep too small", say so on
    stderr, note it in HALF_STEP and run it again at half the step (name + "_h2"). make_text(step_ps)
    returns the deck. Returns (figures, folder, the step used in ps)."""
    h = loop_step_ps(corner)
    try:
        got, d = run(corner, name, make_text(h), figures)
        return got, d, h
    except SimError as e:
        if "timestep too small" not in str(e).lower():
            raise
        print(f"{name}: stopped at the loop's step {h} ps ({e}); run again at {h / 2} ps", file=sys.stderr)
        HALF_STEP.append(name)
    got, d = run(corner, name + "_h2", make_text(h / 2), figures)
    return got, d, h / 2


def close_bench(bench, failed):
    """A bench's last lines: its run count and CPU minutes; then every failure, and the decks that ran at half
    the loop's step, on stderr with a non-zero exit."""
    print(f"{bench}_runs = {len(RUNS)}")
    print(f"{bench}_cpu_min = {sum(r['cpu_s'] for r in RUNS) / 60:.2f}")
    failed = list(failed) + [f"{n}: the deck stopped at the loop's step; its figures are from half of it"
                             for n in HALF_STEP]
    for f in failed:
        print(f"{bench}: simulation failed: {f}", file=sys.stderr)
    if failed:
        sys.exit(1)


def run_many(corner, jobs, workers=None):
    """jobs: list of (name, text, figures); results in order. Workers from PIPRA_JOBS (default 1)."""
    workers = workers or int(os.environ.get("PIPRA_JOBS", "1"))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        futs = [ex.submit(run, corner, n, t, f) for n, t, f in jobs]
        return [f.result() for f in futs]


def crossings(t, v, level, rising=True):
    """Interpolated times where v crosses level (rising or falling)."""
    out = []
    for i in range(len(t) - 1):
        a, b = v[i] - level, v[i + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[i] + (t[i + 1] - t[i]) * (-a) / (b - a))
    return out


def read_wrdata(path, ncols):
    """ngspice wrdata file: pairs of (time, value) columns; returns time and the value columns."""
    rows = [ln.split() for ln in Path(path).read_text().splitlines() if ln.strip()]
    t = [float(r[0]) for r in rows]
    cols = [[float(r[2 * k + 1]) for r in rows] for k in range(ncols)]
    return t, cols
