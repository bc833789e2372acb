import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

RESULTS = """<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="every_code/target=0" classname="trim_bench" sim_time_ns="132500" />
    <testcase name="every_code/target=1" classname="trim_bench" sim_time_ns="132500">
      <failure message="target 1: code 31, expected 1" />
    </testcase>
    <testcase name="reset_mid_search/clocks=5.3" classname="trim_bench">
      <error message="simulator shut down" />
    </testcase>
    <testcase name="start_held_high/target=6" classname="trim_bench">
      <skipped />
    </testcase>
  </testsuite>
</testsuites>
"""


def test_each_case_that_did_not_pass_is_a_miss(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text(RESULTS)
    found = dict(logic_bench.outcomes(results))
    assert found["every_code/target=0"] is None
    assert found["every_code/target=1"] == "target 1: code 31, expected 1"
    assert found["reset_mid_search/clocks=5.3"] == "simulator shut down"
    assert found["start_held_high/target=6"] == "skipped"


@pytest.mark.parametrize("text", [None, "<testsuites><testsuite>", "<testsuites><testsuite/></testsuites>",
                                  "<testsuites><testcase/></testsuites>"])
def test_missing_garbled_or_empty_results_fail(tmp_path, text):
    results = tmp_path / "results.xml"
    if text is not None:
        results.write_text(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.outcomes(results)
