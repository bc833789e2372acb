import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import last_point  # noqa: E402

DECK = """* two transients
v1 a 0 pwl(0 0 1u 1)
r1 a b 1k
c1 b 0 1n
.save v(b)
.control
tran 10n 2u
alter r1 2k
tran 10n 1u
.endc
.end
"""


def test_the_copy_saves_every_node_and_writes_after_each_transient():
    copy = last_point.copy_deck(DECK, "/x/last_point.raw")
    assert ".save" not in copy
    assert copy.count("write /x/last_point.raw.") == 2
    assert "tran 10n 2u\nset filetype=binary\nwrite /x/last_point.raw.1 all\n" in copy
    assert "alter r1 2k" in copy


def test_a_deck_without_a_transient_is_refused():
    with pytest.raises(SystemExit):
        last_point.copy_deck("* op\n.control\nop\n.endc\n.end\n", "/x/raw")


def test_a_run_that_ends_reports_its_last_point(tmp_path):
    folder = tmp_path / "run"
    (folder / "spice").mkdir(parents=True)
    (folder / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(DECK)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "last_point.py"), str(folder / "deck.sp"),
                           str(tmp_path / "out")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "stop: none; the transient ran through" in done.stdout
    assert "last accepted time: 1e-06 s" in done.stdout
    assert "nodes outside 0 V to vdd by more than 0.05 V: 0" in done.stdout
    assert not (folder / "deck_last_point.sp").exists()
