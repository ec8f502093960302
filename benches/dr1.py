"""Command bench `dr1`: DR-1 and R-6, the divider (transistors) in one-shot mode and the early/late
sampler, with the clock held high and low through a gap after sync's release (div_meas.dr1).

Each case is wrong if the sampler reads the wrong sign or fb rises at a clock edge other than #4N. Prints
dr1_errors, dr1_step_ps and dr1_cpu_min. A deck that had to run at half the loop's step prints its
figures and fails the bench at the end. --full runs the set kept outside CI (gaps 0, 2, 4, 8 ns,
N = 10..14, clocks 2 % fast and slow) and prints every case as a table row.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from div_meas import DR1_CI, DR1_FULL, dr1  # noqa: E402


def main():
    c = spice.Corner()
    full = "--full" in sys.argv[1:]
    failed = []
    try:
        errors, rows, steps = dr1(c, DR1_FULL if full else DR1_CI)
        for r in rows:
            line = (f"| {c.name} | {r['N']} | {r['scale']} | {r['gap']} | {r['level']} | {r['edge']} | "
                    f"{r['read']} (want {r['want']}) | {'wrong' if r['wrong'] else 'ok'} |")
            print(line if full else "dr1 " + line, file=sys.stdout if full else sys.stderr)
        print(f"dr1_step_ps = {min(steps)}")
        print(f"dr1_errors = {errors}")
    except spice.SimError as e:
        failed.append(str(e))
    spice.close_bench("dr1", failed)


if __name__ == "__main__":
    main()
