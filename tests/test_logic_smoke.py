# ---------------------------------------------------------------------------
# test_logic_smoke.py  Icarus sequencer and trim test of the logic
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_sequencer_smoke(tmp_path):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-s", "seq_smoke_tb", "-o", str(tmp_path / "smoke.vvp"),
                            str(ROOT / "tests" / "logic" / "seq_smoke_tb.sv")] + sources,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "smoke.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    found = re.findall(r"^smoke_failures = (\d+)$", run.stdout, flags=re.MULTILINE)
    assert len(found) == 1, f"no single smoke_failures line:\n{run.stdout[-2000:]}"
    misses = [line for line in run.stdout.splitlines() if line.startswith("FAIL")]
    assert int(found[0]) == 0 and not misses, "\n".join(misses)
