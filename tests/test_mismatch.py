# ---------------------------------------------------------------------------
# test_mismatch.py  Seeded threshold draws and their effect in ngspice
# ---------------------------------------------------------------------------

import os
import pathlib
import subprocess

import numpy as np
import pytest

from rx14 import mismatch

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"

LIBRARY = """
.subckt pair A B VSS
N1 A A VSS VSS nmos_lvt l=20n nfin=1
N2 B B VSS VSS nmos_lvt l=20n nfin=4
.ends pair
.subckt load D VDD
N1 D D VDD VDD pmos_lvt l=20n
+ nfin=2 m=3
.ends load
.subckt both A B C VDD VSS
Xp A B VSS pair
Xl C VDD load
.ends both
"""

TOP = """
Xone a b c vdd 0 both
N7 e e 0 0 nmos_lvt l=20n nfin=8 nf=2
"""


def many(count, fins):
    lines = [f"N{index} d{index} d{index} 0 0 nmos_lvt l=20n nfin={fins}" for index in range(count)]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Names and fins
# ---------------------------------------------------------------------------

def test_devices_are_named_as_ngspice_flattens_them():
    found = mismatch.devices(TOP, [LIBRARY])
    assert [device.name for device in found] == ["n.xone.xp.n1", "n.xone.xp.n2", "n.xone.xl.n1", "n7"]
    assert [device.fins for device in found] == [1, 4, 6, 16]
    assert found[2].model == "pmos_lvt"


def test_missing_nfin_fails():
    with pytest.raises(mismatch.MismatchError, match="nfin"):
        mismatch.devices("N1 d g s b nmos_lvt l=20n", [])


def test_garbled_lines_fail():
    for line in ("N1 d g s nmos_lvt nfin=2",            # a node short
                 "N1 d g s b nmos_lvt nfin=two",
                 "N1 d g s b nmos_lvt nfin",
                 "N1 d g s b nmos_lvt nfin=0",
                 "X1 a b nocell",
                 "M1 d g s b nmos_lvt nfin=2"):
        with pytest.raises(mismatch.MismatchError):
            mismatch.devices(line, [LIBRARY])


def test_broken_subcircuits_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.devices("X1 a b half", [".subckt half A B\nN1 A A B B nmos_lvt nfin=1\n"])
    with pytest.raises(mismatch.MismatchError):
        mismatch.devices("X1 a loop", [".subckt loop A\nX2 A loop\n.ends\n"])


# ---------------------------------------------------------------------------
# Draws
# ---------------------------------------------------------------------------

def test_sigma_falls_with_the_root_of_the_fins():
    count = 4000
    for fins, expected in ((1, 0.020), (4, 0.010)):
        values = np.array(list(mismatch.draws(mismatch.devices(many(count, fins)), 5).values()))
        # the sample sigma of 4000 draws is within 5 % at better than 4 sigma
        assert np.std(values, ddof=1) == pytest.approx(expected, rel=0.05)
        assert abs(np.mean(values)) < 4 * expected / np.sqrt(count)


def test_same_seed_same_draws_other_seed_other_draws():
    found = mismatch.devices(TOP, [LIBRARY])
    assert mismatch.draws(found, 3) == mismatch.draws(found, 3)
    first, second = mismatch.draws(found, 3), mismatch.draws(found, 4)
    assert all(first[name] != second[name] for name in first)


def test_a_draw_depends_only_on_seed_and_name():
    found = mismatch.devices(TOP, [LIBRARY])
    alone = mismatch.devices("N7 e e 0 0 nmos_lvt l=20n nfin=8 nf=2")
    assert mismatch.draws(alone, 9)["n7"] == mismatch.draws(found, 9)["n7"]


def test_bad_seed_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.draws(mismatch.devices(TOP, [LIBRARY]), -1)


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def test_delvtrand_moves_the_threshold_in_ngspice(tmp_path):
    # Diode-connected devices at 10 uA. A positive delvtrand lowers the
    # threshold; the gate voltage follows within the few per cent that DIBL
    # takes at Vds = Vgs.
    deck = [f".include {PDK / 'ngspice' / '7nm_TT.pm'}", LIBRARY, TOP,
            "Vdd vdd 0 0.7", "I1 vdd a 10u", "I2 vdd b 10u", "I3 c 0 10u", "I4 vdd e 10u",
            ".control", "op", "let va = v(a)", "let vc = v(c)", "let ve = v(e)",
            "set before_a = $&va", "set before_c = $&vc", "set before_e = $&ve",
            "alter @n.xone.xp.n1[delvtrand] = 0.02",
            "alter @n.xone.xl.n1[delvtrand] = 0.02",
            "alter @n7[delvtrand] = -0.03",
            "op",
            "let shift_a = v(a) - $before_a",
            "let shift_c = $before_c - v(c)",
            "let shift_e = v(e) - $before_e",
            "echo shift_a = $&shift_a", "echo shift_c = $&shift_c", "echo shift_e = $&shift_e",
            ".endc", ".end"]
    (tmp_path / "proof.sp").write_text("* delvtrand proof\n" + "\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {PDK / 'osdi' / 'bsimcmg.osdi'}\n")
    run = subprocess.run(["ngspice", "-b", "proof.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0
    shifts = {}
    for line in run.stdout.splitlines():
        key, sign, value = line.partition(" = ")
        if sign and key.startswith("shift_"):
            shifts[key] = float(value)
    assert "error" not in run.stdout.lower()
    assert shifts["shift_a"] == pytest.approx(-0.020, rel=0.1)      # nmos, 1 fin
    assert shifts["shift_c"] == pytest.approx(-0.020, rel=0.1)      # pmos, |Vgs| falls
    assert shifts["shift_e"] == pytest.approx(0.030, rel=0.1)       # nmos, raised


def test_every_flattened_name_is_known_to_ngspice(tmp_path):
    found = mismatch.devices(TOP, [LIBRARY])
    lines = mismatch.alter_lines(mismatch.draws(found, 1))
    deck = [f".include {PDK / 'ngspice' / '7nm_TT.pm'}", LIBRARY, TOP,
            "Vdd vdd 0 0.7", "I1 vdd a 10u", "I2 vdd b 10u", "I3 c 0 10u", "I4 vdd e 10u",
            ".control"] + lines + ["op", "echo done = 1", ".endc", ".end"]
    (tmp_path / "names.sp").write_text("* flattened names\n" + "\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {PDK / 'osdi' / 'bsimcmg.osdi'}\n")
    run = subprocess.run(["ngspice", "-b", "names.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60)
    text = run.stdout + run.stderr
    assert "done = 1" in text
    assert "no such device" not in text.lower()
