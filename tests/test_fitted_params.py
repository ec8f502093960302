"""The committed parameter files of tests/cases are exactly what benches/fitted_params.py makes from the
committed blocks_<corner>.json (fit_params, write_params) and, where the json has no search step, the
committed search_step_<corner>.json; each json holds what fit_params reads."""
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import fitted_params as fp  # noqa: E402
import model_run  # noqa: E402

MADE = fp.files()


def test_every_corner_and_gain_case_is_made():
    want = {f"model_params_{c}.txt" for c in fp.CORNERS} | {f"model_params_tt_{k}.txt" for k in fp.GAIN_CASES}
    assert set(MADE) == want


@pytest.mark.parametrize("name", sorted(MADE))
def test_committed_file_is_the_generators(name):
    path = fp.CASES / name
    assert path.is_file(), f"{path} is not committed"
    assert path.read_text() == MADE[name], f"{name} differs from what benches/fitted_params.py makes"


@pytest.mark.parametrize("corner", fp.CORNERS)
def test_json_is_the_trimmed_measurements(corner):
    b = json.loads((fp.CASES / f"blocks_{corner}.json").read_text())
    assert b["run"].endswith(f"corner {corner}")
    assert fp.trim(b, b["run"]) == b


@pytest.mark.parametrize("corner", fp.CORNERS)
def test_every_corner_has_its_search_step(corner):
    b = json.loads((fp.CASES / f"blocks_{corner}.json").read_text())
    if "search_step" in b:
        rec = dict(b["search_step"], run=b["run"])
    else:
        path = fp.CASES / f"search_step_{corner}.json"
        assert path.is_file(), f"blocks_{corner}.json has no search step and {path.name} is not committed"
        rec = json.loads(path.read_text())
    assert rec["run"]
    assert rec["n"] == fp.SEARCH_N
    assert sorted(rec["trials"]) == ["fast", "slow"]
    assert fp.trim_search(rec) == {k: v for k, v in rec.items() if k != "run"}
    for t in rec["trials"].values():
        assert t["f_hz"] == pytest.approx(rec["n"] * model_run.F_REF * (1 + t["step_offset_pct"] / 100), rel=1e-12)
    # the trials straddle N*f_ref (the step's +-1 % codes)
    assert rec["trials"]["fast"]["step_offset_pct"] > 0 > rec["trials"]["slow"]["step_offset_pct"]
