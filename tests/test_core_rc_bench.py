# ----------------------------------------------------------------------------
# test_core_rc_bench.py: the core_rc and tank_rc benches' own checks
# ----------------------------------------------------------------------------
"""benches/core_rc.py: a failed operating point in the log fails the run, and a run with its inputs
missing or garbled exits non-zero (the simulations themselves run in the sign-off)."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "core_rc.py"
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("core_rc", BENCH)
core_rc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_rc)


def test_log_failure():
    ok = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 41\n"
    assert core_rc.log_failure(ok) is None
    for bad in ("Note: Transient op started", "Warning: singular matrix:  check node x.y",
                "Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small"):
        assert core_rc.log_failure(ok + bad + "\n") == bad


def test_probes():
    lines = core_rc.probes([f"VDD__t{i}" for i in range(85)]).splitlines()
    assert len(lines) == 3
    assert lines[0].startswith("print v(xcore_r.VDD__t0) v(xcore_r.VDD__t1)")
    assert lines[2] == "print " + " ".join(f"v(xcore_r.VDD__t{i})" for i in range(80, 85))


def run(args, env_extra, tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_extra)
    return subprocess.run([sys.executable, str(BENCH)] + args, cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_fails_without_its_inputs(tmp_path):
    garbled = tmp_path / "cells.spice"
    garbled.write_text(".subckt hurvo_core LOP LON VTUNE VDD VSS\nR1 LOP x 1q\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    base = {"SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27",
            "SIGNOFF_VDD": "1.2"}
    assert run([], base, tmp_path).returncode != 0                         # no mode
    assert run(["gm"], {}, tmp_path).returncode != 0                       # no sign-off variables
    r = run(["tank"], dict(base, SIGNOFF_NETLIST=str(tmp_path / "none.spice")), tmp_path)
    assert r.returncode != 0                                               # netlist missing
    r = run(["gm"], dict(base, SIGNOFF_NETLIST=str(garbled)), tmp_path)
    assert r.returncode != 0 and "core_rc:" in r.stderr                    # garbled or c missing
    r = run(["gm"], dict(base, SIGNOFF_NETLIST=str(garbled), SIGNOFF_VDD="x"), tmp_path)
    assert r.returncode != 0
