# ---------------------------------------------------------------------------
# test_model_package.py  Model package as a board team loads it
# ---------------------------------------------------------------------------

import ctypes
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ami.parser import parse_ami_file_contents
from pyibisami.ibis.parser import parse_ibis_file

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_golden  # noqa: E402

PACKAGE = ROOT / "build" / "model_package" / "rx14"
UI = 1.0 / 14e9
DT = UI / 32
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
MODELS = {"rx14_rx": ("rx14.ami", {"typ": "tt", "min": "ss_cold", "max": "ff_cold"}),
          "rx14_rx_hot": ("rx14_hot.ami", {"typ": "tt", "min": "ss_hot", "max": "ff_cold"})}
RESULT = re.compile(r"^\[AMI Test Configuration\] '([^']*)': (\S+)$", re.MULTILINE)


@pytest.fixture(scope="module")
def package(tmp_path_factory):
    """The package folder copied away from the project, and an empty working folder."""
    subprocess.run(["make", "-s", "model_package"], cwd=ROOT, check=True)
    base = tmp_path_factory.mktemp("board")
    shutil.copytree(PACKAGE, base / "models" / "rx14")
    (base / "work").mkdir()
    return base / "models" / "rx14", base / "work"


def copy_of(package, tmp_path):
    folder = tmp_path / "rx14"
    shutil.copytree(package, folder)
    return folder


# ---------------------------------------------------------------------------
# check-ami
# ---------------------------------------------------------------------------

def ibis_configs(ibs):
    status, ibis = parse_ibis_file(Path(ibs).read_text())
    assert status == "Success!", status
    return {name: set(model.test_configs) for name, model in ibis["models"].items()}


def check_ami(ibs, model, cwd):
    """Runs check-ami; returns (passed, configs seen, output), every config PASS and none missing."""
    run = subprocess.run(["check-ami", str(ibs), "-m", model], cwd=cwd, capture_output=True,
                         text=True, timeout=120)
    output = run.stdout + run.stderr
    results = dict(RESULT.findall(run.stdout))
    expected = ibis_configs(ibs).get(model, set())
    passed = (run.returncode == 0 and "No [AMI Test Configuration] blocks found" not in output
              and bool(expected) and set(results) == expected
              and all(verdict == "PASS" for verdict in results.values())
              and run.stdout.count("params_out match: True") == len(expected))
    return passed, results, output


@pytest.mark.parametrize("model", MODELS)
def test_check_ami_passes_every_configuration(package, model):
    folder, work = package
    passed, results, output = check_ami(folder / "rx14.ibs", model, work)
    assert passed, output
    assert len(results) == 3


def test_check_ami_catches_a_swapped_parameter_file(package, tmp_path):
    folder = copy_of(package[0], tmp_path)
    typical = (folder / "rx14_tt.par").read_bytes()
    (folder / "rx14_tt.par").write_bytes((folder / "rx14_ss_cold.par").read_bytes())
    (folder / "rx14_ss_cold.par").write_bytes(typical)
    passed, results, output = check_ami(folder / "rx14.ibs", "rx14_rx", package[1])
    assert not passed
    assert results == {"typ_tt": "FAIL", "slow_ss_cold": "FAIL", "fast_ff_cold": "PASS"}, output
    assert "params_out mismatch" in output


def test_check_ami_without_configurations_is_no_pass(package, tmp_path):
    folder = copy_of(package[0], tmp_path)
    text = (folder / "rx14.ibs").read_text()
    stripped = re.sub(r"\[AMI Test Configuration\].*?(?=\[End Algorithmic Model\])", "", text, flags=re.S)
    (folder / "rx14.ibs").write_text(stripped)
    passed, results, output = check_ami(folder / "rx14.ibs", "rx14_rx", package[1])
    assert "No [AMI Test Configuration] blocks found" in output
    assert not passed and results == {}


def test_check_ami_with_a_missing_golden_file_fails(package, tmp_path):
    folder = copy_of(package[0], tmp_path)
    (folder / "check" / "ss_hot_wave.txt").unlink()
    passed, results, output = check_ami(folder / "rx14.ibs", "rx14_rx_hot", package[1])
    assert not passed and results["slow_ss_hot"] == "FAIL", output


# ---------------------------------------------------------------------------
# Package contents
# ---------------------------------------------------------------------------

def test_configurations_name_the_files_that_model_golden_writes():
    names = {}
    for model, setting, corner, path in model_golden.configs():
        names.setdefault(model, {})[path] = corner
    status, ibis = parse_ibis_file((ROOT / "model" / "rx14.ibs").read_text())
    assert status == "Success!"
    assert set(ibis["models"]) == set(MODELS)
    for model, parsed in ibis["models"].items():
        assert len(parsed.test_configs) == 3
        for config in parsed.test_configs.values():
            corner = names[model][config["ami_input_parameters_file"]]
            golden = model_golden.golden_names(corner)
            assert config["type"] == "Time_domain"
            assert config["input_ir_file"] == "check/impulse.txt"
            assert config["input_waveform_file"] == "check/wave.txt"
            assert (config["golden_ir_file"], config["golden_waveform_file"],
                    config["ami_output_parameters_file"]) == (golden["impulse"], golden["wave"], golden["out"])


def test_package_holds_the_files_and_stays_small(package):
    folder, _ = package
    top = {path.name for path in folder.iterdir() if path.is_file()}
    assert top == {"librx14_ami.so", "rx14.ibs", "rx14.ami", "rx14_hot.ami"} | {
        f"rx14_{corner}.par" for corner in CORNERS}
    status, ibis = parse_ibis_file((folder / "rx14.ibs").read_text())
    named = {value for model in ibis["models"].values() for config in model.test_configs.values()
             for key, value in config.items() if key.endswith("_file")}
    assert {f"check/{path.name}" for path in (folder / "check").iterdir()} == named

    committed = [ROOT / "model" / name for name in top - {"librx14_ami.so"}]
    committed += list((ROOT / "model" / "check").iterdir())
    assert sum(path.stat().st_size for path in committed) < 600_000


def test_both_ami_files_parse_and_differ_in_the_slow_corner_only():
    texts = {}
    for model, (ami, corners) in MODELS.items():
        text = (ROOT / "model" / ami).read_text()
        errors, warnings, root, _, _, specific = parse_ami_file_contents(text)
        assert errors == [] and warnings == [] and root == "rx14"
        parameter = specific["param_file"]
        assert parameter.pformat == "Corner"
        assert parameter.pcorners == {key: f"rx14_{corner}.par" for key, corner in corners.items()}
        assert specific["thr"].pmin == 0 and specific["thr"].pmax == 255
        assert 100 <= specific["thr"].pvalue <= 155
        texts[model] = [line for line in text.splitlines() if not line.startswith("|")]
    changed = [pair for pair in zip(*texts.values()) if pair[0] != pair[1]]
    assert changed == [('            (Corner "rx14_tt.par" "rx14_ss_cold.par" "rx14_ff_cold.par")',
                        '            (Corner "rx14_tt.par" "rx14_ss_hot.par" "rx14_ff_cold.par")')]


def test_ibis_models_share_typical_and_fast_and_part_at_slow():
    status, ibis = parse_ibis_file((ROOT / "model" / "rx14.ibs").read_text())
    assert status == "Success!"
    assert [name for name, _ in ibis["model_selectors"]["rx14_sel"]] == list(MODELS)
    for name, (ami, _) in MODELS.items():
        model = ibis["models"][name]
        assert model.mtype == "Input"
        assert model.executables == [(("linux", "64"), ["librx14_ami.so", ami])]
    text = (ROOT / "model" / "rx14.ibs").read_text()
    assert re.findall(r"^\[Temperature Range\]\s+(.*)$", text, re.M) == ["25        -40       -40",
                                                                         "25        105       -40"]


# ---------------------------------------------------------------------------
# AMI_Init in the package
# ---------------------------------------------------------------------------

def fnv1a(data):
    return model_golden.fnv1a(data)


def initialized(folder, params):
    model = AMIModel(str(folder / "librx14_ami.so"))
    impulse = np.zeros(256)
    impulse[4] = 1.0
    init = AMIModelInitializer({"root_name": "rx14", **params}, bit_time=ctypes.c_double(UI),
                               row_size=impulse.size, sample_interval=ctypes.c_double(DT),
                               num_aggressors=0)
    init.channel_response = impulse.tolist()
    model.initialize(init)
    return model, model.msg.decode(errors="replace")


def ami_init_status(folder, param_file):
    """AMI_Init called directly, for its return value."""
    library = ctypes.CDLL(str(folder / "librx14_ami.so"))
    library.AMI_Init.restype = ctypes.c_long
    library.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long,
                                 ctypes.c_double, ctypes.c_double, ctypes.c_char_p,
                                 ctypes.POINTER(ctypes.c_char_p), ctypes.POINTER(ctypes.c_void_p),
                                 ctypes.POINTER(ctypes.c_char_p)]
    library.AMI_Close.argtypes = [ctypes.c_void_p]
    impulse = (ctypes.c_double * 64)(1.0)
    out, handle, message = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
    params = f'(rx14 (param_file "{param_file}") (boost 4))'.encode()
    status = library.AMI_Init(impulse, 64, 0, DT, UI, params, ctypes.byref(out), ctypes.byref(handle),
                              ctypes.byref(message))
    text = message.value.decode(), out.value.decode()
    library.AMI_Close(handle)
    return status, text


def test_parameter_file_comes_from_the_library_folder(package, tmp_path, monkeypatch):
    folder, _ = package
    # a decoy of the same name in the working folder must not be read
    work = tmp_path / "work"
    work.mkdir()
    (work / "rx14_tt.par").write_bytes((folder / "rx14_ss_cold.par").read_bytes())
    monkeypatch.chdir(work)
    model, message = initialized(folder, {"param_file": "rx14_tt.par"})
    assert message.startswith(f"rx14: corner tt from {folder / 'rx14_tt.par'},")
    checksum = fnv1a((folder / "rx14_tt.par").read_bytes())
    assert model.ami_params_out == (f'(rx14 (loaded_file "rx14_tt.par") (loaded_corner "tt") '
                                    f'(loaded_checksum "{checksum:08x}"))')
    assert ami_init_status(folder, "rx14_tt.par")[0] == 1


@pytest.mark.parametrize("model_name", MODELS)
def test_corner_setting_selects_the_file(package, model_name):
    folder, _ = package
    ami, corners = MODELS[model_name]
    configurator = AMIParamConfigurator((folder / ami).read_text())
    seen = {}
    for setting, corner in corners.items():
        configurator.sim_corner = setting
        params = {key: value for key, value in configurator.input_ami_params.items() if key != "root_name"}
        model, message = initialized(folder, params)
        assert message.startswith(f"rx14: corner {corner} from {folder / f'rx14_{corner}.par'},"), message
        assert f'(loaded_corner "{corner}")' in model.ami_params_out
        seen[setting] = corner
    assert seen["min"] == ("ss_cold" if model_name == "rx14_rx" else "ss_hot")


def test_missing_parameter_file_fails_and_names_it(package, tmp_path):
    folder = copy_of(package[0], tmp_path)
    (folder / "rx14_ss_cold.par").unlink()
    status, (message, params_out) = ami_init_status(folder, "rx14_ss_cold.par")
    assert status == 0
    assert message == (f"rx14: error: {folder / 'rx14_ss_cold.par'}: cannot open the parameter file "
                       "(No such file or directory)")
    assert params_out == "(rx14)"


def test_unreadable_parameter_file_fails_and_names_it(package, tmp_path):
    folder = copy_of(package[0], tmp_path)
    (folder / "rx14_ss_hot.par").unlink()
    (folder / "rx14_ss_hot.par").mkdir()
    status, (message, _) = ami_init_status(folder, "rx14_ss_hot.par")
    assert status == 0
    assert message == (f"rx14: error: {folder / 'rx14_ss_hot.par'}: cannot read the parameter file "
                       "(not a regular file)")


def test_garbled_parameter_file_keeps_the_reader_error(package, tmp_path):
    folder = copy_of(package[0], tmp_path)
    path = folder / "rx14_ff_cold.par"
    path.write_text(path.read_text().replace("format           = rx14-model-1", "format           = rx14-model-0"))
    status, (message, _) = ami_init_status(folder, "rx14_ff_cold.par")
    assert status == 0
    assert message.startswith(f"rx14: error: {path} line ") and "expected rx14-model-1" in message
