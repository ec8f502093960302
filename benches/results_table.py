"""The README's results table from a sign-off run (generator of the table under "Results" in README.md).

    python benches/results_table.py build/signoff/pipra           the rows
    python benches/results_table.py build/signoff/pipra --loop    the loop bench's run at each corner

Reads every [[spec]] row of signoff/pipra.limits.toml (the specification's, locked) and signoff/pipra.toml
(the project's own), and the run's spec/values.csv (row, corner, value), and prints one Markdown line a row:
its name, figure, value at tt, ss and ff, the limit, and whether every corner it is judged at meets it. A
row judged at fewer corners shows '·' at the others; a row with no value at a corner shows '–' (not built or
not printed: signoff/pending says why). Where signoff recorded no value for a row because its bench failed at
another corner, the figure the bench printed at this corner is read from its command.log and marked '*', and
the row reads "no (bench error)": signoff judged it an error, whatever the printed figures say.
Stretch rows are marked; they gate nothing.
With --loop: one line a corner from the loop bench's printed figures (its command.log): step, presets,
lock, the window's figures, the simulation's rate and minutes.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")


def rows():
    out = []
    for f, own in ((ROOT / "signoff/pipra.limits.toml", False), (ROOT / "signoff/pipra.toml", True)):
        for r in tomllib.loads(f.read_text()).get("spec", []):
            out.append(dict(r, own=own))
    return out


LOOP = [("step_ps", "step (ps)"), ("tdc_step_ps", "TDC step (ps)"), ("kdco_mhz_per_lsb", "KDCO (MHz/LSB)"),
        ("preset_coarse", "band"), ("preset_fine", "preset fine"), ("lock_cycle", "lock cycle"),
        ("locked", "locked"), ("dj_pp_ps", "DJ (ps pk-pk)"), ("spe_ps", "SPE (ps)"),
        ("sim_rate_ms_per_ns", "rate (ms of CPU a ns)"), ("main_cpu_min", "main run (CPU min)"),
        ("bench_wall_min", "bench (wall min)")]


def loop_table(run):
    figs = {}
    for c in CORNERS:
        log = run / "spec" / "loop" / c / "command.log"
        got = {}
        if log.exists():
            for ln in log.read_text(errors="replace").splitlines():
                k, _, v = ln.partition(" = ")
                if v and k.strip() in dict(LOOP):
                    got[k.strip()] = v.strip()
        figs[c] = got
    print("| corner | " + " | ".join(h for _, h in LOOP) + " |")
    print("|---" * (len(LOOP) + 1) + "|")
    for c in CORNERS:
        print(f"| {c} | " + " | ".join(figs[c].get(k, "–") for k, _ in LOOP) + " |")


def printed(run, figure, corner):
    """The last `name = number` line of the bench's log at that corner, or ''."""
    bench, name = figure.split(".", 1)
    log = run / "spec" / bench / corner / "command.log"
    val = ""
    if log.exists():
        for ln in log.read_text(errors="replace").splitlines():
            k, _, v = ln.partition(" = ")
            if k.strip() == name and v.strip():
                val = v.strip()
    return val


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pipra")
    if "--loop" in sys.argv:
        loop_table(run)
        return
    vals = {}
    with open(run / "spec" / "values.csv") as fh:
        for r in csv.DictReader(fh):
            vals.setdefault(r["row"], {})[r["where"]] = r["value"]
    print("| row | figure | tt | ss | ff | limit | met |")
    print("|---|---|---|---|---|---|---|")
    for r in rows():
        name = r["name"] + (" (stretch)" if r.get("stretch") else "") + (" (project)" if r["own"] else "")
        judged = r.get("corners", list(CORNERS))
        cells, ok, seen, starred = [], True, 0, False
        v = vals.get(r["name"], {})
        for c in CORNERS:
            if c not in judged:
                cells.append("·")
                continue
            x, mark = v.get(c, ""), ""
            if x == "" and r["name"] not in vals:
                x, mark = printed(run, r["figure"], c), "*"
                starred = True
            try:
                x = float(x)
            except ValueError:
                cells.append("–")
                ok = False
                continue
            seen += 1
            cells.append(f"{x:.4g}{mark}")
            if ("min" in r and x < r["min"]) or ("max" in r and x > r["max"]):
                ok = False
        lim = " and ".join(s for s in (f"≥ {r['min']}" if "min" in r else "", f"≤ {r['max']}" if "max" in r else "")
                           if s)
        unit = r.get("unit", "")
        lim += f" ({unit})" if unit[:1].isdigit() else f" {unit}"
        met = "yes" if ok and seen else ("not built" if not seen else "no")
        if starred and seen:
            met = "no (bench error)"
        print(f"| {name} | `{r['figure']}` | {' | '.join(cells)} | {lim.strip()} | {met} |")


if __name__ == "__main__":
    main()
