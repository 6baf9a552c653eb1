# ---------------------------------------------------------------------------
# test_logic_bench.py  Logic bench output reader and model checks
# ---------------------------------------------------------------------------
# None of these needs the Verilator build: the executable's output comes
# from hand-written files, and a stand-in script plays the executable.

import importlib.util
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLES = CASES / "logic_trim.par"
STEP_V = 1.5e-3

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
sys.modules["logic_bench"] = logic
spec.loader.exec_module(logic)


def run_text(name):
    return (CASES / name).read_text()


def run_figures():
    figures, _, _ = logic.parse_output(run_text("logic_run.txt"))
    return figures


# ---------------------------------------------------------------------------
# Executable output
# ---------------------------------------------------------------------------

def test_output_is_read_whole():
    figures, failed, notes = logic.parse_output(run_text("logic_run.txt"))
    assert figures["bringup_trim_odd"] == -8
    assert figures["error_limit_trim_error"] == 63
    assert figures["threshold_reach_late_error_mv"] == 20
    assert figures["failures"] == 0 and figures["cases"] == 7
    assert failed == [] and len(notes) == 1


def test_failed_checks_are_kept():
    figures, failed, _ = logic.parse_output(run_text("logic_run_failed.txt"))
    assert figures["failures"] == 2
    assert len(failed) == 2 and "2^19" in failed[1]


def test_garbled_line_is_refused():
    with pytest.raises(logic.BenchError, match="line 3"):
        logic.parse_output(run_text("logic_run_garbled.txt"))


def test_missing_total_is_refused():
    with pytest.raises(logic.BenchError, match="cases"):
        logic.parse_output(run_text("logic_run_no_cases.txt"))


def test_empty_output_is_refused():
    with pytest.raises(logic.BenchError, match="failures"):
        logic.parse_output("")


@pytest.mark.parametrize("change, reason", [
    (("bringup_failures = 0", "bringup_failures = 1"), "add to"),
    (("cases = 7", "cases = 6"), "cases report"),
    (("bringup_tap = 3", "bringup_tap = 3\nbringup_tap = 4"), "twice"),
    (("bringup_tap = 3", "fail: bringup: tap 3"), "0 failures"),
    (("bringup_thr = 126", "bringup_thr = 12six"), "cannot be parsed"),
])
def test_inconsistent_output_is_refused(change, reason):
    text = run_text("logic_run.txt").replace(*change)
    with pytest.raises(logic.BenchError, match=reason):
        logic.parse_output(text)


def test_figures_print_in_full():
    assert logic.number_text(524288.0) == "524288"
    assert logic.number_text(-8.0) == "-8"
    assert logic.number_text(32.01) == "32.01"


def test_codes_file_is_read():
    codes = logic.read_codes(CASES / "logic_codes.txt")
    assert codes == {"boost": 5, "tap": 2, "thr": 128, "clock_phase_ps": 47.3479,
                     "lms_tap": 3, "lms_thr": 124}


def test_codes_file_faults_are_refused(tmp_path):
    good = (CASES / "logic_codes.txt").read_text()
    with pytest.raises(logic.BenchError, match="missing"):
        logic.read_codes(tmp_path / "absent.txt")
    for broken, reason in ((good.replace("lms_thr        = 124\n", ""), "no lms_thr"),
                           (good.replace("tap            = 2", "tap 2"), "cannot be parsed"),
                           (good.replace("thr            = 128", "thr = 1x28"), "1x28")):
        path = tmp_path / "codes.txt"
        path.write_text(broken)
        with pytest.raises(logic.BenchError, match=reason):
            logic.read_codes(path)


def test_table_faults_are_refused(tmp_path):
    trim_v = logic.read_table(TABLES, "trim_v", logic.TRIM_CODES)
    assert trim_v[64] == 0.0 and trim_v[0] == pytest.approx(0.096)
    assert trim_v[127] == pytest.approx(-0.0945)
    thr_trip_v = logic.read_table(TABLES, "thr_trip_v", logic.THR_CODES)
    assert thr_trip_v[0] == pytest.approx(3e-3) and thr_trip_v[255] == pytest.approx(0.32175)
    with pytest.raises(logic.BenchError, match="128 values, not 256"):
        logic.read_table(TABLES, "trim_v", logic.THR_CODES)
    with pytest.raises(logic.BenchError, match="256 values, not 64"):
        logic.read_table(TABLES, "thr_trip_v", 64)
    with pytest.raises(logic.BenchError, match="no sum_tap_v"):
        logic.read_table(TABLES, "sum_tap_v", logic.TAP_CODES)
    short = tmp_path / "short.par"
    short.write_text("trim_v = 0.01 0.0 -0.01\n")
    with pytest.raises(logic.BenchError, match="3 values"):
        logic.read_table(short, "trim_v", logic.TRIM_CODES)


# ---------------------------------------------------------------------------
# Vote crossing
# ---------------------------------------------------------------------------

def falling_table():
    return -STEP_V * (np.arange(128) - 64)


@pytest.mark.parametrize("offset_mv, code", [(15.0, 10.0), (-12.0, -8.0), (3.75, 2.5),
                                             (0.0, 0.0)])
def test_crossing_of_a_known_table(offset_mv, code):
    assert logic.vote_crossing(falling_table(), offset_mv * 1e-3) == pytest.approx(code)


def test_crossing_follows_the_table_sign():
    # A table rising with the code moves the crossing to the other side
    assert logic.vote_crossing(-falling_table(), 15e-3) == pytest.approx(-10.0)


def test_crossing_against_a_threshold():
    assert logic.vote_crossing(falling_table(), 0.0, 3e-3) == pytest.approx(-2.0)
    assert logic.vote_crossing(falling_table(), 9e-3, 3e-3) == pytest.approx(4.0)


def test_crossing_beyond_the_range_is_the_end_code():
    assert logic.vote_crossing(falling_table(), 0.1) == 63
    assert logic.vote_crossing(falling_table(), -0.1) == -64
    assert logic.vote_crossing(-falling_table(), 0.1) == -64
    assert logic.vote_crossing(-falling_table(), -0.1) == 63


def test_crossing_near_the_ends_of_the_range():
    assert logic.vote_crossing(falling_table(), 93e-3) == pytest.approx(62.0)
    assert logic.vote_crossing(falling_table(), -94.5e-3) == pytest.approx(-63.0)


def test_crossing_refuses_a_64_code_table():
    with pytest.raises(logic.BenchError, match="64 codes, not 128"):
        logic.vote_crossing(falling_table()[32:96], 0.0)


@pytest.mark.parametrize("offset_mv, beyond", [(94.0, False), (97.0, True), (-95.0, False),
                                               (-97.0, True), (0.0, False)])
def test_beyond_range(offset_mv, beyond):
    # The table spans +96 mV (code -64) to -94.5 mV (code 63)
    assert logic.beyond_range(falling_table(), offset_mv * 1e-3) is beyond


@pytest.mark.parametrize("thr, residual_mv, code", [(124, 0.0, 124.0), (124, 55.5, 168.4),
                                                    (124, -20.0, 108.0), (10, 500.0, 255.0),
                                                    (10, -500.0, 0.0)])
def test_threshold_moved_by_the_residual(thr, residual_mv, code):
    thr_trip_v = logic.read_table(TABLES, "thr_trip_v", logic.THR_CODES)
    assert logic.shifted_threshold(thr_trip_v, thr, residual_mv * 1e-3) == pytest.approx(code)


@pytest.mark.parametrize("code, inside", [(0.4, False), (0.6, True), (128.0, True),
                                          (254.4, True), (254.6, False), (-3.0, False)])
def test_threshold_inside_the_dac(code, inside):
    assert logic.inside_dac(code) is inside


def test_threshold_table_must_rise():
    with pytest.raises(logic.BenchError, match="does not rise"):
        logic.shifted_threshold(np.array([0.0, 0.01, 0.01, 0.02]), 1, 0.0)


def test_expected_trims_from_a_parameter_file():
    trims = logic.expected_trims(TABLES, (15.0, -12.0, 9.0))
    assert trims["trim_even"] == pytest.approx(10.0)
    assert trims["trim_odd"] == pytest.approx(-8.0)
    assert trims["trim_error"] == pytest.approx(4.0)


# ---------------------------------------------------------------------------
# Code comparison
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("found, failures", [(5, 0), (1, 0), (6, 1), (0, 1), (3, 0)])
def test_code_within_two(found, failures):
    result = logic.code_failures({"tap": found}, {"tap": 3}, 2, "tt bringup")
    assert len(result) == failures


def test_fractional_expectation_rounds_to_its_code():
    assert logic.code_failures({"trim_error": 5}, {"trim_error": 6.48}, 1, "x") == []
    assert len(logic.code_failures({"trim_error": 8}, {"trim_error": 6.48}, 1, "x")) == 1
    assert len(logic.code_failures({"trim_error": 4}, {"trim_error": 6.48}, 1, "x")) == 1


def test_missing_figure_is_a_failure():
    assert "no tap" in logic.code_failures({}, {"tap": 3}, 2, "x")[0]


CHECKED = ("bringup", "error_offset", "error_limit", "threshold_reach", "threshold_far",
           "calfail")


def test_corner_checks_pass_on_the_expected_codes():
    codes = logic.read_codes(CASES / "logic_codes.txt")
    failures, extra = logic.corner_checks("tt", run_figures(), TABLES, codes, CHECKED)
    assert failures == []
    assert extra["bringup_trim_even_crossing"] == pytest.approx(10.0)
    assert extra["bringup_residual_mv"] == pytest.approx(3.0)
    assert extra["bringup_thr_expected"] == pytest.approx(126.4)
    assert extra["error_offset_trim_error_crossing"] == pytest.approx(38.0)
    assert extra["error_limit_trim_error_crossing"] == 63
    assert extra["error_limit_residual_mv"] == pytest.approx(55.5)
    assert extra["error_limit_thr_expected"] == pytest.approx(168.4)
    assert extra["threshold_reach_residual_mv"] == pytest.approx(23.0)
    assert extra["threshold_reach_thr_expected"] == pytest.approx(142.4)
    assert extra["threshold_far_thr_expected"] == pytest.approx(126.4)
    assert extra["calfail_trim_odd_limit"] == 63


@pytest.mark.parametrize("name, value, words", [
    ("bringup_tap", 6, "tap 6"),
    ("bringup_thr", 123, "thr 123"),
    ("bringup_thr", 129, "thr 129"),
    ("bringup_trim_even", -10, "trim_even -10"),
    ("bringup_trim_error", 6, "trim_error 6"),
    ("error_offset_trim_error", 40, "trim_error 40"),
    ("error_offset_thr", 129, "thr 129"),
    ("error_limit_trim_error", 62, "trim_error 62"),
    ("error_limit_thr", 124, "thr 124"),
    ("error_limit_thr", 171, "thr 171"),
    ("threshold_reach_thr", 126, "thr 126"),
    ("threshold_reach_thr", 145, "thr 145"),
    ("threshold_reach_thr", 255, "thr 255"),
    ("threshold_far_thr", 0, "thr 0"),
    ("threshold_far_thr_start", 100, "started at threshold 100"),
    ("calfail_trim_odd", -64, "trim_odd -64"),
    ("calfail_trim_odd", 62, "trim_odd 62"),
    ("calfail_status", 1, "status 1"),
])
def test_corner_checks_catch_a_wrong_code(name, value, words):
    codes = logic.read_codes(CASES / "logic_codes.txt")
    figures = run_figures()
    figures[name] = value
    failures, _ = logic.corner_checks("tt", figures, TABLES, codes, CHECKED)
    assert len(failures) == 1 and words in failures[0]


@pytest.mark.parametrize("case, offset_mv, words", [
    ("bringup", 150.0, "beyond the error trim range"),
    ("error_offset", 150.0, "the trim table gives 1"),
    ("error_limit", 60.0, "inside the error trim range"),
    ("error_limit", 60.0, "the trim table gives 0"),
    ("calfail", 50.0, "inside the trim range"),
])
def test_corner_checks_need_each_offset_on_its_side_of_the_range(case, offset_mv, words):
    codes = logic.read_codes(CASES / "logic_codes.txt")
    figures = run_figures()
    slicer = "odd" if case == "calfail" else "error"
    figures[f"{case}_offset_{slicer}_mv"] = offset_mv
    failures, _ = logic.corner_checks("tt", figures, TABLES, codes, CHECKED)
    assert any(words in failure for failure in failures)


def test_threshold_reach_needs_its_late_offset():
    codes = logic.read_codes(CASES / "logic_codes.txt")
    figures = dict(run_figures(), threshold_reach_late_error_mv=0, threshold_reach_thr=126)
    failures, _ = logic.corner_checks("tt", figures, TABLES, codes, ("threshold_reach",))
    assert len(failures) == 1 and "no offset added" in failures[0]
    figures = run_figures()
    del figures["threshold_reach_late_error_mv"]
    failures, _ = logic.corner_checks("tt", figures, TABLES, codes, ("threshold_reach",))
    assert len(failures) == 1 and "no slicer offsets" in failures[0]


def test_threshold_beyond_the_dac_fails():
    # 200 mV after the trim puts the equilibrium at 124 + 162.4 codes, over
    # the top, where the LMS pins at 255
    codes = logic.read_codes(CASES / "logic_codes.txt")
    figures = dict(run_figures(), threshold_reach_late_error_mv=200, threshold_reach_thr=255)
    failures, extra = logic.corner_checks("tt", figures, TABLES, codes, ("threshold_reach",))
    assert extra["threshold_reach_thr_expected"] == 255
    assert len(failures) == 1 and "end of the DAC" in failures[0]


def test_threshold_far_needs_its_start():
    codes = logic.read_codes(CASES / "logic_codes.txt")
    figures = run_figures()
    del figures["threshold_far_thr_start"]
    failures, _ = logic.corner_checks("tt", figures, TABLES, codes, ("threshold_far",))
    assert len(failures) == 1 and "started at threshold None" in failures[0]
    for start, count in ((255, 0), (62, 0), (63, 1), (190, 1)):
        figures["threshold_far_thr_start"] = start
        failures, _ = logic.corner_checks("tt", figures, TABLES, codes, ("threshold_far",))
        assert len(failures) == count


@pytest.mark.parametrize("case", CHECKED)
def test_corner_checks_fail_without_a_case(case):
    codes = logic.read_codes(CASES / "logic_codes.txt")
    figures = {name: value for name, value in run_figures().items()
               if not name.startswith(case + "_")}
    failures, _ = logic.corner_checks("tt", figures, TABLES, codes, CHECKED)
    assert failures and all(case in failure for failure in failures)


# ---------------------------------------------------------------------------
# Runs through stand-in programs
# ---------------------------------------------------------------------------

def stand_in(path, body):
    path.write_text("#!/usr/bin/env bash\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


@pytest.fixture
def case_dir(tmp_path, monkeypatch):
    folder = tmp_path / "cases"
    folder.mkdir()
    (folder / "tt.par").write_text(TABLES.read_text())
    (folder / "tt_pulse.txt").write_text("0 0\n1e-12 0.1\n2e-12 0\n")
    (folder / "tt_codes.txt").write_text((CASES / "logic_codes.txt").read_text())
    monkeypatch.setattr(logic, "CASE_DIR", folder)
    return folder


def test_corner_run_reads_the_executable(tmp_path, case_dir):
    program = stand_in(tmp_path / "bench", f"cat {CASES / 'logic_run.txt'}")
    figures, failed, checks, _, _ = logic.run_corner(program, "tt", tmp_path, once=True)
    assert figures["cases"] == 7 and failed == [] and checks == []


@pytest.mark.parametrize("corner, reach", [("ss_cold", True), ("tt", False)])
def test_threshold_reach_runs_at_ss_cold_only(tmp_path, case_dir, corner, reach):
    for suffix in (".par", "_pulse.txt", "_codes.txt"):
        (case_dir / f"{corner}{suffix}").write_text((case_dir / f"tt{suffix}").read_text())
    arguments = tmp_path / "arguments.txt"
    program = stand_in(tmp_path / "bench",
                       f'echo "$@" > {arguments}; cat {CASES / "logic_run.txt"}')
    logic.run_corner(program, corner, tmp_path, once=False)
    cases = arguments.read_text().split("--cases ")[1].split()[0].split(",")
    assert ("threshold_reach" in cases) is reach
    assert "threshold_far" in cases and "registers" not in cases
    assert "--thr 128" in arguments.read_text()


def test_corner_run_fails_on_a_crash(tmp_path, case_dir):
    program = stand_in(tmp_path / "bench", "echo 'bringup_tap = 3'; exit 134")
    with pytest.raises(logic.BenchError, match="exit 134"):
        logic.run_corner(program, "tt", tmp_path, once=True)


def test_corner_run_fails_without_a_case_file(tmp_path, case_dir):
    (case_dir / "tt_pulse.txt").unlink()
    program = stand_in(tmp_path / "bench", f"cat {CASES / 'logic_run.txt'}")
    with pytest.raises(logic.BenchError, match="tt_pulse.txt is missing"):
        logic.run_corner(program, "tt", tmp_path, once=True)


@pytest.mark.parametrize("body, reason", [
    ("echo 'unknown_outputs = 0'", None),
    ("echo 'unknown_outputs = 2'", None),
    ("echo 'unknown_outputs = two'", "printed"),
    ("echo 'unknown_outputs = 0'; echo 'unknown_outputs = 0'", "2 lines"),
    ("exit 1", "exit 1"),
])
def test_reset_test_line(tmp_path, monkeypatch, body, reason):
    monkeypatch.setattr(logic, "RESET_TEST", stand_in(tmp_path / "run_reset.sh", body))
    if reason is None:
        assert logic.run_reset_test(tmp_path) == int(body.split("= ")[1][0])
    else:
        with pytest.raises(logic.BenchError, match=reason):
            logic.run_reset_test(tmp_path)


def test_missing_reset_test_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RESET_TEST", tmp_path / "absent.sh")
    with pytest.raises(logic.BenchError, match="missing"):
        logic.run_reset_test(tmp_path)



def test_error_offset_beyond_a_narrow_range_moves_the_threshold(tmp_path):
    # The trim table scaled to 0.45 mV a code ends at -28.35 mV, so +60 mV
    # on the error slicer lies beyond it: the bit must be set, the trim at
    # 63, and the threshold must rise by the 31.65 mV left, to code 149.32.
    codes = logic.read_codes(CASES / "logic_codes.txt")
    text = TABLES.read_text()
    line = next(line for line in text.splitlines() if line.startswith("trim_v"))
    scaled = 0.3 * logic.read_table(TABLES, "trim_v", logic.TRIM_CODES)
    table = tmp_path / "narrow.par"
    table.write_text(text.replace(line, "trim_v = " + " ".join(f"{v:.7g}" for v in scaled)))
    figures = run_figures()
    figures.update(error_offset_trim_even=33, error_offset_trim_odd=-27,
                   error_offset_trim_error=63, error_offset_error_limit=1, error_offset_thr=149)
    failures, extra = logic.corner_checks("tt", figures, table, codes, ("error_offset",))
    assert failures == []
    assert extra["error_offset_error_beyond_range"] == 1
    assert extra["error_offset_residual_mv"] == pytest.approx(31.65)
    assert extra["error_offset_thr_expected"] == pytest.approx(149.32)
    for wrong in ({"error_offset_error_limit": 0}, {"error_offset_thr": 146},
                  {"error_offset_trim_error": 62}):
        failures, _ = logic.corner_checks("tt", dict(figures, **wrong), table, codes,
                                          ("error_offset",))
        assert len(failures) == 1


# ---------------------------------------------------------------------------
# Case writer
# ---------------------------------------------------------------------------

spec = importlib.util.spec_from_file_location("logic_cases", ROOT / "tools" / "logic_cases.py")
logic_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_cases)

MODEL_FIGURES = {"boost": 5.0, "tap": 1.0, "thr": 117.0, "clock_phase_ps": 42.4739}


def test_case_writer_takes_eight_bit_thresholds():
    for thr in (0.0, 117.0, 255.0):
        codes = logic_cases.model_codes(dict(MODEL_FIGURES, thr=thr), "tt")
        assert codes["thr"] == int(thr) and codes["tap"] == 1 and codes["boost"] == 5


@pytest.mark.parametrize("name, value", [("thr", 256.0), ("thr", -1.0), ("thr", 117.5),
                                         ("tap", 64.0), ("boost", 8.0)])
def test_case_writer_refuses_a_code_outside_its_port(name, value):
    with pytest.raises(logic_cases.CaseError, match=f"{name} = {value:g}, not a code"):
        logic_cases.model_codes(dict(MODEL_FIGURES, **{name: value}), "tt")


def test_case_writer_refuses_a_missing_code():
    figures = dict(MODEL_FIGURES)
    del figures["thr"]
    with pytest.raises(logic_cases.CaseError, match="printed no thr"):
        logic_cases.model_codes(figures, "tt")
