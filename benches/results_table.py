"""The README's results table from a sign-off run (generator of the table under "Results" in README.md).

    python benches/results_table.py build/signoff/pipra

Reads every [[spec]] row of signoff/pipra.limits.toml (the specification's, locked) and signoff/pipra.toml
(the project's own), and the run's spec/values.csv (row, corner, value), and prints one Markdown line a row:
its name, figure, value at tt, ss and ff, the limit, and whether every corner it is judged at meets it. A
row judged at fewer corners shows '·' at the others; a row with no value at a corner shows '–' (not built or
not printed: signoff/pending says why). Stretch rows are marked; they gate nothing.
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


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pipra")
    vals = {}
    with open(run / "spec" / "values.csv") as fh:
        for r in csv.DictReader(fh):
            vals.setdefault(r["row"], {})[r["where"]] = r["value"]
    print("| row | figure | tt | ss | ff | limit | met |")
    print("|---|---|---|---|---|---|---|")
    for r in rows():
        name = r["name"] + (" (stretch)" if r.get("stretch") else "") + (" (project)" if r["own"] else "")
        judged = r.get("corners", list(CORNERS))
        cells, ok, seen = [], True, 0
        v = vals.get(r["name"], {})
        for c in CORNERS:
            if c not in judged:
                cells.append("·")
                continue
            x = v.get(c, "")
            try:
                x = float(x)
            except ValueError:
                cells.append("–")
                ok = False
                continue
            seen += 1
            cells.append(f"{x:.4g}")
            if ("min" in r and x < r["min"]) or ("max" in r and x > r["max"]):
                ok = False
        lim = " and ".join(s for s in (f"≥ {r['min']}" if "min" in r else "", f"≤ {r['max']}" if "max" in r else "")
                           if s) + f" {r.get('unit', '')}"
        met = "yes" if ok and seen else ("not built" if not seen else "no")
        print(f"| {name} | `{r['figure']}` | {' | '.join(cells)} | {lim.strip()} | {met} |")


if __name__ == "__main__":
    main()
