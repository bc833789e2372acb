import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
import trim_model as model  # noqa: E402


def test_search_takes_86_clocks():
    assert model.SEARCH_CLOCKS == 86


@pytest.mark.parametrize("target", range(32))
def test_clean_search_finds_the_code_below_the_threshold(target):
    assert model.Comparator(target + 0.5).clean() == target
    assert model.Comparator(target + 0.9).clean() == target


def test_replay_clears_a_bit_on_1():
    assert model.replay([1, 1, 1, 1, 1]) == 0
    assert model.replay([0, 0, 0, 0, 0]) == 31
    assert model.replay([1, 0, 1, 0, 1]) == 0b01010
    assert model.replay([0, 1, 0, 1, 0]) == 0b10101


def test_noise_within_a_step_moves_the_code_by_one_at_most():
    moved = 0
    for seed in range(200):
        comparator = model.Comparator(13.4, noise_band=1.0, seed=seed)
        code = model.search(comparator.decide)
        assert abs(code - 13) <= 1
        moved += code != 13
    assert moved > 0
