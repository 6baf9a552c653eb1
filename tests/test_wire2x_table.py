# ---------------------------------------------------------------------------
# test_wire2x_table.py  Tests of the doubled wire-load table
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from tools import wire2x_table as table

CASES = Path(__file__).resolve().parent / "cases" / "wire2x"
LOGS  = CASES / "logs"

CORNERS = "tt ss_cold"
BENCHES = "lane ctle"
GROUPS  = [
    ("Lane", "Lane figures.", [("lane", "eye_mv", "schematic"),
                               ("lane", "eye_centre_ui", "schematic"),
                               ("lane", "logic_boost", "logic")]),
    ("Blocks", "Block figures.", [("ctle", "peaking_db", "schematic"),
                                  ("ctle", "lf7", "schematic")]),
]
FOLDER = {"lane": "{corner}_clock_duty_0.5_clock_skew_ps_0.0_wire_scale_2.0",
          "ctle": "{corner}_wire_scale_2.0"}


# ---------------------------------------------------------------------------
# Fixture tree
# ---------------------------------------------------------------------------

def place_base(base, bench, corner, log):
    folder = base / "spec" / bench / corner
    folder.mkdir(parents=True)
    if bench == "lane":
        shutil.copy(LOGS / log, folder / "command.log")
        shutil.copy(LOGS / "lane_1x.spice", folder / "header.spice")
    else:
        shutil.copy(LOGS / log, folder / "run.log")
        shutil.copy(LOGS / "ctle_1x.sp", folder / "run.sp")


def place_sweep(results, bench, corner, log, cpu="100.5 1.5 80.0\n"):
    stem = results / bench / corner
    folder = stem / "spec" / bench / FOLDER[bench].format(corner=corner)
    folder.mkdir(parents=True)
    if bench == "lane":
        shutil.copy(LOGS / log, folder / "command.log")
        shutil.copy(LOGS / "lane_2x.spice", folder / "header.spice")
    else:
        shutil.copy(LOGS / log, folder / "run.log")
        shutil.copy(LOGS / "ctle_2x.sp", folder / "run.sp")
    stem.with_suffix(".cpu").write_text(cpu)
    stem.with_suffix(".commit").write_text("abc1234\n")
    stem.with_suffix(".out").write_text("row eye_height, met on the schematic: 70 mV\n")


@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "root"
    shutil.copytree(CASES / "signoff", root / "signoff")
    base, results = tmp_path / "base", tmp_path / "results"
    for corner in CORNERS.split():
        place_base(base, "lane", corner, "lane_1x.log")
        place_base(base, "ctle", corner, "ctle_1x.log")
        place_sweep(results, "lane", corner, "lane_2x.log")
        place_sweep(results, "ctle", corner, "ctle_2x.log")
    return root, base, results


def build(tree):
    root, base, results = tree
    output = root / "wire2x.rst"
    failures = table.build(results, output, base, "sign-off run of commit 1234567", BENCHES,
                           CORNERS, config=Path("signoff/lane.toml"), root=root, chosen=GROUPS)
    return failures, output.read_text()


def line_of(text, figure, corner):
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [figure]
             and line.split()[2:3] == [corner]]
    assert len(found) == 1, f"{figure} at {corner}: {len(found)} lines"
    return found[0]


def sweep_log(results, bench, corner):
    return results / bench / corner / "spec" / bench / FOLDER[bench].format(corner=corner) / \
        ("command.log" if bench == "lane" else "run.log")


# ---------------------------------------------------------------------------
# Known table
# ---------------------------------------------------------------------------

def test_min_row_margin_and_fall(tree):
    failures, text = build(tree)
    assert failures == []
    assert line_of(text, "lane.eye_mv", "tt")[3:] == \
        ["eye_height", "min", "60", "mV", "100", "70", "-30", "40", "10", "-75.0", "falls"]
    assert line_of(text, "ctle.peaking_db", "tt")[3:] == \
        ["ctle_peaking", "min", "6", "dB", "8", "7.6", "-0.4", "2", "1.6", "-20.0"]


def test_max_row_closing_below_its_limit(tree):
    failures, text = build(tree)
    assert line_of(text, "lane.energy_pj", "tt")[3:] == \
        ["energy", "max", "1.5", "pJ/bit", "0.5", "1.6", "+1.1", "1", "-0.1", "-110.0", "falls,", "below"]
    assert line_of(text, "lane.eye_centre_ui", "tt")[3:] == \
        ["eye_centre", "max", "0.1", "UI", "0.02", "0.03", "+0.01", "0.08", "0.07", "-12.5"]


def test_row_narrowed_to_a_corner_or_another_clock(tree):
    failures, text = build(tree)
    assert line_of(text, "lane.energy_pj", "ss_cold")[3:] == ["0.5", "1.6", "+1.1"]
    assert line_of(text, "lane.eye_mv", "ss_cold")[3:5] == ["eye_height,", "eye_height_2x_wire"]
    assert line_of(text, "lane.eye_ui", "ss_cold")[3:7] == ["eye_width", "min", "0.35", "UI"]


def test_both_sides_of_a_two_sided_row(tree):
    failures, text = build(tree)
    assert line_of(text, "lane.err_ratio", "tt")[3:] == \
        ["err_ratio", "0.2", "to", "0.8", "0.3", "0.75", "+0.45", "0.1", "0.05", "-50.0", "falls"]


def test_figures_without_a_row_and_run_names(tree):
    failures, text = build(tree)
    assert line_of(text, "ctle.lf7", "tt")[3:] == ["3.353", "3.3", "-0.05263"]
    assert text.startswith(".. Generated by tools/wire2x_table.py")
    assert "sign-off run of commit 1234567 (schematic)" in text
    assert "make wire2x at commit abc1234 (schematic)" in text
    assert "channel" in text.split("4 Benches Not Run")[1]
    assert "6.8 CPU minutes" in text


def test_run_that_missed_a_row_is_measured(tree):
    root, base, results = tree
    (results / "lane" / "tt.cpu").write_text("Command exited with non-zero status 1\n711.4 3.3 647.5\n")
    failures, text = build(tree)
    assert failures == []
    runs = text.split("6 Sweep Runs")[1]
    assert [line.split() for line in runs.splitlines() if line.startswith("lane ")][0] == \
        ["lane", "tt", "715", "648", "abc1234", "measured,", "a", "row", "missed"]


def test_marked_margins_listed(tree):
    failures, text = build(tree)
    marked = text.split("3 Marked Margins")[1].split("4 Benches")[0]
    assert "lane.energy_pj" in marked and "lane.eye_mv" in marked
    assert "ctle.peaking_db" not in marked


@pytest.mark.parametrize("order", [(60, 80), (80, 60)])
def test_tightest_lower_bound_in_either_order(order):
    rows = [table.Row(f"r{low}", "lane.eye_mv", low, None, "mV", [], {}) for low in order]
    limit = table.limit_for(rows, "lane.eye_mv", "tt")
    assert limit.low == 80 and limit.margin(100) == 20


@pytest.mark.parametrize("order", [(1.0, 1.5), (1.5, 1.0)])
def test_tightest_upper_bound_in_either_order(order):
    rows = [table.Row(f"r{high}", "lane.energy_pj", None, high, "", [], {}) for high in order]
    limit = table.limit_for(rows, "lane.energy_pj", "tt")
    assert limit.high == 1.0 and limit.margin(0.25) == pytest.approx(0.75)


@pytest.mark.parametrize("value, margin", [(0.3, 0.1), (0.7, 0.1), (0.9, -0.1), (0.1, -0.1)])
def test_two_sided_margin_either_side(value, margin):
    limit = table.Limit(0.2, 0.8, "", ["err_ratio"])
    assert limit.margin(value) == pytest.approx(margin)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_sweep_run_shows_not_run(tree):
    root, base, results = tree
    shutil.rmtree(results / "lane" / "ss_cold")
    for suffix in (".cpu", ".commit", ".out"):
        (results / "lane" / f"ss_cold{suffix}").unlink()
    failures, text = build(tree)
    assert "lane at ss_cold 2x: not run" in failures
    assert line_of(text, "lane.eye_mv", "ss_cold")[-3:] == ["100", "not", "run"]
    assert line_of(text, "lane.eye_mv", "tt")[-1] == "falls"


def test_missing_base_run_shows_not_run(tree):
    root, base, results = tree
    shutil.rmtree(base / "spec" / "ctle" / "tt")
    failures, text = build(tree)
    assert "ctle at tt 1x: not run" in failures
    assert line_of(text, "ctle.peaking_db", "tt")[-3:] == ["not", "run", "7.6"]


def test_missing_figure_fails(tree):
    root, base, results = tree
    shutil.copy(LOGS / "lane_short.log", sweep_log(results, "lane", "tt"))
    failures, text = build(tree)
    assert failures == ["lane.eye_centre_ui at tt 2x: not printed"]
    assert line_of(text, "lane.eye_centre_ui", "tt")[-2:] == ["0.02", "missing"]


@pytest.mark.parametrize("log, word", [("lane_garbled.log", "garbled figure line"),
                                       ("lane_twice.log", "printed twice")])
def test_garbled_log_fails(tree, log, word):
    root, base, results = tree
    shutil.copy(LOGS / log, sweep_log(results, "lane", "tt"))
    failures, text = build(tree)
    assert len(failures) == 1 and word in failures[0] and "lane at tt 2x" in failures[0]
    assert line_of(text, "lane.eye_mv", "tt")[-2:] == ["run", "failed"]


def test_value_that_is_no_number_fails(tree):
    root, base, results = tree
    shutil.copy(LOGS / "lane_nan.log", sweep_log(results, "lane", "ss_cold"))
    failures, text = build(tree)
    assert failures == ["lane.eye_mv at ss_cold 2x: not a number"]
    assert line_of(text, "lane.eye_mv", "ss_cold")[-2:] == ["100", "nan"]


def test_failed_run_marker_and_cpu_record(tree):
    root, base, results = tree
    (results / "ctle" / "tt.failed").write_text("signoff sim exited with 1\n")
    (results / "ctle" / "ss_cold.cpu").write_text("")
    failures, text = build(tree)
    assert "ctle at tt 2x: signoff sim exited with 1, see ctle/tt.out" in failures
    assert any("ss_cold.cpu: unreadable CPU time" in item for item in failures)
    assert line_of(text, "ctle.peaking_db", "tt")[-2:] == ["run", "failed"]


def test_run_at_the_wrong_wire_load_fails(tree):
    root, base, results = tree
    folder = sweep_log(results, "ctle", "tt").parent
    shutil.copy(LOGS / "ctle_1x.sp", folder / "run.sp")
    failures, _ = build(tree)
    assert failures == ["ctle at tt 2x: run.sp sets wire_scale = 1.0, not 2"]


def test_main_exit_codes(tree, monkeypatch):
    root, base, results = tree
    monkeypatch.chdir(root)
    monkeypatch.setattr(table, "GROUPS", GROUPS)
    arguments = [str(results), "out.rst", "--base", str(base), "--base-run", "sign-off run",
                 "--benches", BENCHES, "--corners", CORNERS]
    assert table.main(arguments) == 0
    shutil.copy(LOGS / "lane_garbled.log", sweep_log(results, "lane", "tt"))
    assert table.main(arguments) == 1
    assert table.main(arguments[:3] + [str(root / "nowhere")] + arguments[4:]) == 2


# ---------------------------------------------------------------------------
# Figures of a deck's post script
# ---------------------------------------------------------------------------

def move_to_post(log, value):
    """Take lf7 out of a deck's log and print it from its post script."""
    kept = [line for line in log.read_text().splitlines() if not line.startswith("lf7")]
    log.write_text("\n".join(kept) + "\n")
    (log.parent / "post.log").write_text(f"lf7 = {value}\n")


def test_post_script_figures_join_the_deck(tree):
    root, base, results = tree
    for corner in CORNERS.split():
        move_to_post(base / "spec" / "ctle" / corner / "run.log", 5.5)
    move_to_post(sweep_log(results, "ctle", "tt"), 4.5)
    move_to_post(sweep_log(results, "ctle", "ss_cold"), 6.5)
    failures, text = build(tree)
    assert not failures
    assert line_of(text, "ctle.lf7", "tt")[3:5] == ["5.5", "4.5"]
    assert line_of(text, "ctle.lf7", "ss_cold")[3:5] == ["5.5", "6.5"]


def test_figure_printed_by_deck_and_post_script_fails(tree):
    root, base, results = tree
    (sweep_log(results, "ctle", "tt").parent / "post.log").write_text("peaking_db = 9.0\n")
    failures, _ = build(tree)
    assert any("printed by the deck and its post script" in failure for failure in failures)


def test_garbled_post_script_log_fails(tree):
    root, base, results = tree
    (sweep_log(results, "ctle", "tt").parent / "post.log").write_text("lf7 = 4.x5\n")
    failures, _ = build(tree)
    assert any("garbled figure line" in failure for failure in failures)

