# ---------------------------------------------------------------------------
# test_slicer_post.py  Trim figures of the slicer bench
# ---------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("slicer_post", ROOT / "benches" / "slicer_post.py")
post = importlib.util.module_from_spec(spec)
sys.modules["slicer_post"] = post
spec.loader.exec_module(post)


def log_of(tables):
    lines = ["Circuit: slicer bench"]
    for slicer, table in tables.items():
        lines += [f"trim {slicer} code {code}: {value:.6g} mV" for code, value in sorted(table.items())]
        lines.append(f"trim_zero_mv_{slicer} = 0.25")
    return "\n".join(lines) + "\n"


def linear(step_mv, codes=None):
    codes = post.reduced_codes() if codes is None else codes
    return {code: step_mv * code for code in codes}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_reduced_set_holds_the_ends_and_carries():
    codes = post.reduced_codes()
    assert len(codes) == 34
    assert {-64, -63, 62, 63, -1, 0, -57, -56, 55, 56} <= set(codes)
    assert 1 not in codes and -30 not in codes


def test_linear_trim():
    own = post.figures_of(linear(1.5))
    assert own["trim_min_mv"] == pytest.approx(-96.0)
    assert own["trim_max_mv"] == pytest.approx(94.5)
    assert own["trim_step_max_mv"] == pytest.approx(1.5)
    assert own["trim_step_min_mv"] == pytest.approx(1.5)
    assert own["trim_monotonic"] == 1
    assert own["trim_pairs"] == 17


def test_steps_only_between_adjacent_codes():
    # codes 8 and 15 are both measured but not adjacent: 10.5 mV apart is no step
    table = linear(1.5)
    own = post.figures_of(table)
    assert own["trim_step_max_mv"] < 2.0


def test_one_large_carry_step_is_found():
    table = linear(1.5)
    for code in table:
        if code >= 0:
            table[code] += 2.5                  # the step from -1 to 0 is 4.0 mV
    table = {code: value - table[0] for code, value in table.items()}
    own = post.figures_of(table)
    assert own["trim_step_max_mv"] == pytest.approx(4.0)
    assert own["trim_monotonic"] == 1


def test_reversed_carry_is_not_monotonic():
    table = linear(1.5)
    for code in table:
        if code >= 0:
            table[code] -= 3.0                  # the step from -1 to 0 falls by 1.5 mV
    own = post.figures_of(table)
    assert own["trim_monotonic"] == 0
    assert own["trim_step_min_mv"] == pytest.approx(-1.5)


def test_full_sweep_is_accepted():
    tables = {slicer: linear(1.2, post.full_codes()) for slicer in post.SLICERS}
    own, worst = post.worst_of(post.read_trips(log_of(tables)))
    assert worst["trim_codes"] == 128
    assert own["data"]["trim_pairs"] == 127
    assert worst["trim_range_mv"] == pytest.approx(1.2 * 63)


# ---------------------------------------------------------------------------
# Worst of the two slicers, in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [("data", "error"), ("error", "data")])
def test_worst_slicer_in_either_order(first, second):
    tables = {first: linear(1.2), second: linear(1.8)}
    _, worst = post.worst_of(post.read_trips(log_of(tables)))
    assert worst["trim_min_mv"] == pytest.approx(-76.8)
    assert worst["trim_max_mv"] == pytest.approx(75.6)
    assert worst["trim_range_mv"] == pytest.approx(75.6)
    assert worst["trim_step_max_mv"] == pytest.approx(1.8)
    assert worst["trim_step_min_mv"] == pytest.approx(1.2)


@pytest.mark.parametrize("bad", ["data", "error"])
def test_one_slicer_out_of_order_fails_the_pair(bad):
    tables = {slicer: linear(1.5) for slicer in post.SLICERS}
    tables[bad][56], tables[bad][55] = tables[bad][55], tables[bad][56]
    _, worst = post.worst_of(post.read_trips(log_of(tables)))
    assert worst["trim_monotonic"] == 0


def test_range_is_the_shorter_side():
    table = linear(1.5)
    table = {code: value + (10.0 if code < 0 else 0.0) for code, value in table.items()}
    tables = {slicer: dict(table) for slicer in post.SLICERS}
    _, worst = post.worst_of(post.read_trips(log_of(tables)))
    assert worst["trim_min_mv"] == pytest.approx(-86.0)
    assert worst["trim_range_mv"] == pytest.approx(86.0)


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------

def test_garbled_line_fails():
    text = (CASES / "slicer_trips_garbled.log").read_text()
    with pytest.raises(post.TrimTableError, match="garbled"):
        post.read_trips(text)


def test_missing_code_fails():
    tables = {slicer: linear(1.5) for slicer in post.SLICERS}
    del tables["error"][56]
    with pytest.raises(post.TrimTableError, match="neither"):
        post.read_trips(log_of(tables))


def test_missing_slicer_fails():
    with pytest.raises(post.TrimTableError, match="error slicer"):
        post.read_trips(log_of({"data": linear(1.5)}))


def test_repeated_code_fails():
    text = log_of({slicer: linear(1.5) for slicer in post.SLICERS}) + "trim data code 0: 0 mV\n"
    with pytest.raises(post.TrimTableError, match="twice"):
        post.read_trips(text)


def test_nan_fails():
    text = log_of({slicer: linear(1.5) for slicer in post.SLICERS}).replace("code 8: 12 mV", "code 8: nan mV")
    with pytest.raises(post.TrimTableError, match="nan"):
        post.read_trips(text)


def test_known_log_and_missing_log_through_the_script(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "slicer_trips.log").read_text())
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "slicer_post.py")], capture_output=True,
                         text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["trim_range_mv"]) == pytest.approx(82.53, abs=0.01)
    assert float(figures["trim_step_max_mv"]) == pytest.approx(1.391, abs=0.001)
    assert figures["trim_monotonic"] == "1"
    (tmp_path / "run.log").unlink()
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "slicer_post.py")], capture_output=True,
                         text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run.returncode != 0 and not run.stdout
