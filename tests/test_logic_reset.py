import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_reset", ROOT / "benches" / "logic_reset.py")
logic_reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_reset)


def test_count_is_read():
    text = "unknown: done\nunknown: trim[3]\nunknown_outputs = 2\ntrim_reset.sv:70: $finish called\n"
    assert logic_reset.unknown_outputs(text) == 2


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", "unknown_outputs = -1\n",
                                  "unknown_outputs = 0\nunknown_outputs = 0\n"])
def test_missing_garbled_or_repeated_count_fails(text):
    with pytest.raises(logic_reset.ResetError):
        logic_reset.unknown_outputs(text)
