# ----------------------------------------------------------------------------
# test_rc_scaled.py: tests of layout/rc_scaled.py (the rc netlist with its wiring divided down)
# ----------------------------------------------------------------------------
"""layout/rc_scaled.py on a small rc netlist with a known answer, and garbled ones that must fail."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("rc_scaled", ROOT / "layout" / "rc_scaled.py")
rcs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rcs)

RC = """\
* an rc netlist as layout/rc_netlist.py writes it
.subckt hurvo_core LOP LON VSS
X0 LOP__t0 LON__t0 VSS__t1 VSS sg13_lv_nmos w=2u l=0.25u pre_layout=0
R0 LOP LOP__n0 1.5
R1 LOP__n0 LOP__t0 2.5
R2 LON__t0 LON 1
R3 VSS__t1 VSS 0.5
C0 LOP__n0 VSS 1f
C1 LOP__t0 LOP__n0 0.2f
C2 LOP__n0 LON__t0 0.3f
Rfloat0 a_5_5_h 0 1e15
C3 a_5_5_h LOP__t0 0.1f
.ends hurvo_core
"""


def test_scaled_known_answer():
    text, counts = rcs.scaled(RC, "hurvo_core_rs", 1000)
    lines = text.splitlines()
    assert ".subckt hurvo_core_rs LOP LON VSS" in lines
    assert "R0 LOP LOP__n0 0.0015" in lines and "R1 LOP__n0 LOP__t0 0.0025" in lines
    # devices, capacitors and ties as they were
    assert "X0 LOP__t0 LON__t0 VSS__t1 VSS sg13_lv_nmos w=2u l=0.25u pre_layout=0" in lines
    assert "C1 LOP__t0 LOP__n0 0.2f" in lines
    assert "Rfloat0 a_5_5_h 0 1e15" in lines
    assert counts == {"r": 4, "c": 4, "dev": 1}


@pytest.mark.parametrize("factor", [1, 0.5, -3])
def test_scaled_factor_that_takes_nothing_out(factor):
    with pytest.raises(rcs.ScaleError):
        rcs.scaled(RC, "x", factor)


def test_scaled_garbled_value():
    with pytest.raises(rcs.ScaleError):
        rcs.scaled(RC.replace("R3 VSS__t1 VSS 0.5", "R3 VSS__t1 VSS half"), "x", 1000)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace(".ends hurvo_core\n", ""),                       # no .ends
    lambda t: t.replace("C2 LOP__n0 LON__t0 0.3f", "C2 LOP__n0 0.3f"),   # a node lost
    lambda t: t.replace("C0 LOP__n0 VSS 1f", "V0 LOP__n0 VSS 0"),        # a line it does not know
])
def test_scaled_garbled(edit):
    with pytest.raises(rcs.ScaleError):
        rcs.scaled(edit(RC), "hurvo_core_rs", 10)
