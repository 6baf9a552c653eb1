# ---------------------------------------------------------------------------
# test_model_ami.py  IBIS and AMI files, library through pyibis-ami
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ami.parser import parse_ami_file_contents
from pyibisami.ibis.file import IBISModel

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import rx14model as rm  # noqa: E402

UNITY = ROOT / "tests" / "cases" / "model_unity.par"
UI = 7.142857143e-11
DT = UI / 64


@pytest.fixture(scope="module", autouse=True)
def library():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)


def ideal_channel(samples=2048):
    impulse = np.zeros(samples)
    impulse[0] = 1.0 / DT
    return impulse


def test_ami_file_parses():
    errors, warnings, root, _, reserved, specific = parse_ami_file_contents(
        (ROOT / "model" / "rx14.ami").read_text())
    assert errors == [] and warnings == []
    assert root == "rx14"
    assert reserved["Init_Returns_Impulse"].pvalue is True
    assert reserved["GetWave_Exists"].pvalue is True
    assert reserved["Max_Init_Aggressors"].pvalue == 0
    inputs = {name for name, parameter in specific.items() if parameter.pusage == "In"}
    outputs = {name for name, parameter in specific.items() if parameter.pusage == "Out"}
    assert set(rm.ami_params(UNITY, rm.Codes())) - {"root_name"} == inputs
    assert outputs == {"loaded_file", "loaded_corner", "loaded_checksum"}
    for name in ("trim_even", "trim_odd", "trim_error"):
        assert (specific[name].pmin, specific[name].pmax, specific[name].pvalue) == (-64, 63, 0)


def test_ibis_file_names_the_library():
    ibis = IBISModel(str(ROOT / "build" / "model" / "rx14.ibs"))
    assert ibis.ibis_parsing_errors == "Success!"
    assert ibis.model.mtype == "Input"
    assert ibis.dll_path == rm.LIBRARY
    assert ibis.dll_path.is_file() and ibis.ami_path.is_file()


def test_init_returns_impulse_through_linear_chain():
    model = rm.ami_model(UNITY, rm.Codes(boost=0), ideal_channel(), DT, UI)
    assert model.msg.startswith(b"rx14: corner unity")
    step = np.cumsum(model.initOut) * DT

    # G = 2 and 20 ps after 10 ps of delay
    assert step[-1] == pytest.approx(2.0, rel=0.01)
    k = int(np.argmax(step >= 0.63 * step[-1]))
    assert k * DT == pytest.approx(30e-12, abs=1.5e-12)


def test_init_output_is_linear_with_compression_kept():
    # Code 6 compresses to 0.25 V, but Init carries the slopes only
    model = rm.ami_model(UNITY, rm.Codes(boost=6), 5 * ideal_channel(), DT, UI)
    assert np.sum(model.initOut) * DT == pytest.approx(10.0, rel=0.01)


def test_getwave_processes_a_step():
    model = rm.ami_model(UNITY, rm.Codes(boost=6), ideal_channel(), DT, UI, phase_s=20e-12)
    time = np.arange(64 * 64) * DT
    out, clocks, _ = model.getWave(np.where(time >= 10e-12, 0.5, 0.0), bits_per_call=64)
    assert out[-1] == pytest.approx(0.25, rel=0.01)

    # Sampling instants 20 ps + n UI, returned less UI/2
    assert clocks[:4] == pytest.approx(20e-12 - UI / 2 + UI * np.arange(4), abs=1e-15)


def test_getwave_without_compression():
    model = rm.ami_model(UNITY, rm.Codes(boost=6), ideal_channel(), DT, UI, compression=False)
    time = np.arange(64 * 64) * DT
    out, _, _ = model.getWave(np.where(time >= 10e-12, 0.5, 0.0), bits_per_call=64)
    assert out[-1] == pytest.approx(1.0, rel=0.01)


def test_front_passes_a_relative_parameter_file_from_the_working_folder(tmp_path, monkeypatch):
    # the library reads a relative name beside itself, so the front makes it absolute
    shutil.copy(UNITY, tmp_path / "here.par")
    monkeypatch.chdir(tmp_path)
    assert rm.ami_params(Path("here.par"), rm.Codes())["param_file"] == str(tmp_path / "here.par")
    model = rm.ami_model(Path("here.par"), rm.Codes(), ideal_channel(), DT, UI)
    assert model.msg.decode().startswith(f"rx14: corner unity from {tmp_path / 'here.par'},")


def test_init_refuses_missing_parameter_file(tmp_path):
    with pytest.raises(rm.ModelError, match="cannot open the parameter file"):
        rm.ami_model(tmp_path / "none.par", rm.Codes(), ideal_channel(), DT, UI)


def test_init_refuses_bad_code():
    with pytest.raises(rm.ModelError, match="boost code 9"):
        rm.ami_model(UNITY, rm.Codes(boost=9), ideal_channel(), DT, UI)


@pytest.mark.parametrize("codes, accepted", [(rm.Codes(trim_error=-64), True),
                                             (rm.Codes(trim_odd=63), True),
                                             (rm.Codes(trim_even=-65), False),
                                             (rm.Codes(trim_error=64), False)])
def test_init_takes_trims_from_minus_64_to_63(codes, accepted):
    if accepted:
        model = rm.ami_model(UNITY, codes, ideal_channel(), DT, UI)
        assert model.msg.startswith(b"rx14: corner unity")
    else:
        with pytest.raises(rm.ModelError, match="code (-65|64) is outside -64 to 63"):
            rm.ami_model(UNITY, codes, ideal_channel(), DT, UI)
