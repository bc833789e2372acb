import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

EXTRACTED = """* tokar_core, extracted by Magic
.subckt tokar_core a b c
X0 s5 g4 s4 s5 sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X1 r1 r2 c rppd l=20u w=1u b=0
X2 s4 g4 s5 s5 sg13_lv_pmos ad=0.95p pd=5.19u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X3 s4 g4 s5 s5 sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X4 s4 g3 s5 s5 sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
C0 s4 0 1.5f
.ends
"""


def test_parallel_fingers_become_one_device_and_the_rest_stays():
    lines, before, after = merge_fingers.merged(EXTRACTED.splitlines())
    assert (before, after) == (4, 3)
    merged = [line for line in lines if line.startswith("X0 ")][0]
    assert merged.startswith("X0 s5 g4 s4 s5 sg13_lv_pmos ")
    values = merge_fingers.parameters(merged.split(" ", 6)[6])
    assert values["ng"] == "2"
    assert merge_fingers.number(values["w"]) == pytest.approx(20e-6)
    # X2 runs the other way round: its source junction lies on s4, X0's drain net
    assert merge_fingers.number(values["ad"]) == pytest.approx(1.9e-12 + 1.9e-12)
    assert merge_fingers.number(values["as"]) == pytest.approx(1.9e-12 + 0.95e-12)
    assert merge_fingers.number(values["pd"]) == pytest.approx(10.38e-6 + 10.38e-6)
    assert merge_fingers.number(values["ps"]) == pytest.approx(10.38e-6 + 5.19e-6)
    assert not any(line.startswith("X2 ") for line in lines)
    # another length and another gate stay devices of their own
    assert any(line.startswith("X3 ") and "ng=" not in line for line in lines)
    assert any(line.startswith("X4 ") and "ng=" not in line for line in lines)
    assert "X1 r1 r2 c rppd l=20u w=1u b=0" in lines and "C0 s4 0 1.5f" in lines


def test_a_garbled_size_is_refused():
    with pytest.raises(SystemExit):
        merge_fingers.merged(["X0 d g s b sg13_lv_nmos w=1x l=0.13u", "X1 d g s b sg13_lv_nmos w=1x l=0.13u"])
