import importlib.util
import struct
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "slow", "fast"]


def test_values_read_every_line():
    values = datasheet.read_values(CASES / "values.csv")
    assert len(values) == 15
    sample = values[10]["where"]
    assert (sample["corner"], sample["sample"], sample["conditions"]) == ("tt", 2, ())
    noise = values[4]["where"]
    assert noise["conditions"] == (("iload", "100u"),)
    offset = values[13]["where"]
    assert (offset["corner"], offset["statistic"]) == ("tt", "sigma of 30 samples")


@pytest.mark.parametrize("name", ["values_unit_in_value.csv", "values_short_line.csv", "values_unknown_netlist.csv"])
def test_a_garbled_line_fails(name):
    with pytest.raises(datasheet.DatasheetError, match="line"):
        datasheet.read_values(CASES / name)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_a_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\nload_regulation,tt,0.5,mV\n")
    with pytest.raises(datasheet.DatasheetError, match="first line"):
        datasheet.read_values(path)


def test_a_missing_row_fails():
    values = datasheet.read_values(CASES / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match="psrr"):
        datasheet.summarise(values, "psrr", CORNERS)


def test_min_typ_max_over_the_corners():
    values = datasheet.read_values(CASES / "values.csv")
    (summary,) = datasheet.summarise(values, "load_regulation", CORNERS)
    assert (summary["least"], summary["typical"], summary["greatest"]) == (0.37, 0.5, 0.72)
    assert summary["corners"] == CORNERS


def test_min_typ_max_do_not_follow_the_order_of_the_lines():
    values = datasheet.read_values(CASES / "values.csv")
    rows = [value for value in values if value["row"] == "load_regulation"]
    for order in (rows, rows[::-1]):
        (summary,) = datasheet.summarise(order, "load_regulation", CORNERS)
        assert (summary["least"], summary["typical"], summary["greatest"]) == (0.37, 0.5, 0.72)


def test_each_load_is_summarised_apart():
    values = datasheet.read_values(CASES / "values.csv")
    summaries = {s["conditions"]: s for s in datasheet.summarise(values, "noise", CORNERS)}
    no_load, full_load = summaries[(("iload", "0"),)], summaries[(("iload", "100u"),)]
    assert (no_load["least"], no_load["typical"], no_load["greatest"]) == (14.6, 14.7, 15.1)
    assert (full_load["least"], full_load["typical"], full_load["greatest"]) == (14.8, 14.9, 15.2)


def test_samples_give_the_mean_at_tt_and_the_extremes_of_all():
    values = datasheet.read_values(CASES / "values.csv")
    (summary,) = datasheet.summarise(values, "accuracy", CORNERS)
    assert (summary["least"], summary["typical"], summary["greatest"]) == (1.0, 2.5, 4.0)
    assert summary["samples"] == 2
    assert summary["corners"] == ["tt", "slow"]


def test_a_row_without_a_typical_value_fails():
    values = [value for value in datasheet.read_values(CASES / "values.csv") if value["where"]["corner"] != "tt"]
    with pytest.raises(datasheet.DatasheetError, match="typical"):
        datasheet.summarise(values, "load_regulation", CORNERS)


def test_cells_are_named_extracted_or_schematic():
    kinds = datasheet.bench_kinds(CASES / "run", "load")
    assert kinds == {"tokar_core": "extracted", "tokar_ptat": "schematic"}
    assert datasheet.bench_kinds(CASES / "run", "comparator") == {"tokar_comparator": "schematic"}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_kinds(CASES / "run", "psrr")


def test_a_netlist_extracted_by_the_project_stays_extracted():
    text = ("* The cells of bench load\n* tokar_core, extracted by the project\n* tokar_core\n"
            ".subckt tokar_core a b\n.ends\n* tokar_ptat\n.subckt tokar_ptat a b\n.ends\n")
    assert datasheet.cell_kinds(text) == {"tokar_core": "extracted", "tokar_ptat": "schematic"}


def test_the_source_names_the_netlist_kind():
    mixed = {"tokar_core": "extracted", "tokar_ptat": "schematic"}
    assert datasheet.source("load", {"schematic"}, mixed) == "extracted core"
    assert datasheet.source("comparator", {"schematic"}, {"tokar_comparator": "schematic"}) == "schematic"
    assert datasheet.source("core", {"layout"}, {"tokar_core": "extracted"}) == "extracted layout"
    assert datasheet.source("model", {"schematic"}, {}) == "model"


def test_a_source_that_contradicts_its_cells_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source("core", {"schematic"}, {"tokar_core": "extracted"})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source("load", {"configured"}, {"tokar_core": "extracted", "tokar_ptat": "schematic"})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source("load", {"schematic", "layout"}, {"tokar_core": "extracted", "tokar_ptat": "schematic"})


def test_model_figures_are_read_at_each_corner():
    figures = datasheet.model_figures(CASES / "run", ["tt", "slow"])
    assert figures["tt"] == {"agreement_mv": 1.25, "error_mv": 2.5, "untrimmed_mv": 14.0, "code": 12, "vn_uv": 13.9}
    assert figures["slow"]["code"] == 11


def test_a_model_figure_that_is_missing_fails():
    with pytest.raises(datasheet.DatasheetError, match="vn_uv"):
        datasheet.model_figures(CASES / "run", CORNERS)


def test_a_run_without_the_model_bench_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="model bench"):
        datasheet.model_figures(tmp_path, ["tt"])


def test_the_yield_result_needs_every_key(tmp_path):
    path = tmp_path / "yield.json"
    path.write_text('{"parts": 1000, "seed": 1}')
    with pytest.raises(datasheet.DatasheetError, match="commit"):
        datasheet.yield_result(path)
    path.write_text("{")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.yield_result(path)


def test_device_area_counts_each_kind_once_per_instance():
    cells = datasheet.subcircuits((CASES / "devices.spice").read_text())
    found = datasheet.device_area(cells, "top")
    # two pairs of a 2 um2 gate with 2 um2 of diffusion and a 10 um2 resistor
    assert found["mim"] == pytest.approx(100)
    assert found["other"] == pytest.approx(2 * (2 + 2 + 10))
    assert found["npn"] == 1


def test_device_area_counts_rhigh_bodies():
    cells = datasheet.subcircuits((CASES / "devices.spice").read_text())
    assert datasheet.device_area(cells, "divider") == {"mim": 0.0, "other": pytest.approx(86), "npn": 0}


def test_every_block_but_the_core_has_an_estimate():
    _, devices, estimates = datasheet.areas(ROOT, 60000)
    assert set(estimates) == set(datasheet.BLOCKS) - {"tokar_core"}
    assert devices["tokar_bod"]["npn"] == 0 and devices["tokar_bod"]["mim"] > 0


def test_device_area_refuses_what_it_cannot_size():
    cells = datasheet.subcircuits((CASES / "devices.spice").read_text())
    for name in ("odd", "plain", "nothing"):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.device_area(cells, name)


def test_conditions_read_in_engineering_units():
    assert datasheet.condition_text((("iload", "100u"), ("vdd", "1.2"))) == "1.2 V, 100 uA"
    assert datasheet.condition_text((("iload", "0"),)) == "no load"
    assert datasheet.condition_text((("tramp", "1m"),)) == "1 ms supply ramp"


def png(chunks):
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))
    return b"\x89PNG\r\n\x1a\n" + b"".join(chunk(kind, body) for kind, body in chunks) + chunk(b"IEND", b"")


def test_the_plot_names_its_run(tmp_path):
    path = tmp_path / "plot.png"
    path.write_bytes(png([(b"tEXt", b"Software\0plots"), (b"tEXt", b"Source\0sign-off run b20b6a5")]))
    assert datasheet.png_source(path) == "sign-off run b20b6a5"
    path.write_bytes(png([(b"tEXt", b"Software\0plots")]))
    assert datasheet.png_source(path) is None
    path.write_bytes(b"GIF89a")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.png_source(path)


def test_the_pin_table_matches_the_top_cell():
    datasheet.check_pins(ROOT)


def clone_with_top(tmp_path, ports):
    (tmp_path / "cells").mkdir()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "cells" / "tokar.spice").write_text(f".subckt tokar {ports}\n.ends\n")
    (tmp_path / "rtl" / "tokar_trim.sv").write_text((ROOT / "rtl" / "tokar_trim.sv").read_text())
    return tmp_path


TOP_PORTS = "vdd vss vreg trim0 trim1 trim2 trim3 trim4 cmp_clk cmp_out vref_test code_valid cell_ok"


def test_a_pin_missing_from_the_top_cell_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cell_ok"):
        datasheet.check_pins(clone_with_top(tmp_path, TOP_PORTS.replace(" cell_ok", "")))


def test_a_port_missing_from_the_pin_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="lacks spare"):
        datasheet.check_pins(clone_with_top(tmp_path, TOP_PORTS + " spare"))


def test_a_sample_after_its_conditions_is_read():
    where = datasheet.parse_where("tt temp=0 sample 3")
    assert (where["corner"], where["sample"], where["conditions"]) == ("tt", 3, (("temp", "0"),))
    where = datasheet.parse_where("slow sample 3 temp=70")
    assert (where["corner"], where["sample"], where["conditions"]) == ("slow", 3, (("temp", "70"),))


@pytest.mark.parametrize("where", ["tt temp=0 sample", "tt sample 1 sample 2", "tt temp=0 sample x"])
def test_a_garbled_sample_fails(where):
    with pytest.raises(datasheet.DatasheetError, match="sample"):
        datasheet.parse_where(where)


def flag_values():
    return datasheet.read_values(CASES / "values_flag.csv")


def test_samples_at_each_temperature_are_summarised_apart():
    summaries = {s["conditions"]: s for s in datasheet.summarise(flag_values(), "bod_fall", CORNERS)}
    cold, room = summaries[(("temp", "0"),)], summaries[(("temp", "27"),)]
    assert (cold["least"], cold["typical"], cold["greatest"]) == (1.212, pytest.approx(1.226), 1.233)
    assert (room["least"], room["typical"], room["greatest"]) == (1.215, pytest.approx(1.227), 1.234)
    assert (room["samples"], room["per_run"], room["corners"]) == (2, 2, ["tt", "slow"])


def test_several_values_a_run_give_their_mean_and_extremes():
    rows = [value for value in flag_values() if value["row"] == "bod_response"]
    for order in (rows, rows[::-1]):
        (summary,) = datasheet.summarise(order, "bod_response", CORNERS)
        assert (summary["least"], summary["typical"], summary["greatest"]) == (3.0, 4.0, 6.5)
        assert (summary["samples"], summary["per_run"]) == (0, 2)


def test_the_flag_figure_spans_every_temperature_with_the_typical_at_27_c():
    rows = [value for value in flag_values() if value["row"] == "bod_fall"]
    for order in (rows, rows[::-1]):
        figure = datasheet.flag_figure(order, "bod_fall", CORNERS)
        assert (figure["least"], figure["typical"], figure["greatest"]) == (1.212, pytest.approx(1.227), 1.234)


def test_a_flag_figure_without_27_c_fails():
    values = [value for value in flag_values() if value["row"] == "bod_fall" and value["where"]["conditions"] != (("temp", "27"),)]
    values += [dict(value, where=dict(value["where"], conditions=(("temp", "70"),))) for value in values]
    with pytest.raises(datasheet.DatasheetError, match="27 C"):
        datasheet.flag_figure(values, "bod_fall", CORNERS)


def test_a_run_from_before_the_flag_fails_plainly():
    with pytest.raises(datasheet.DatasheetError, match="run 3857efb has no brown-out flag figures"):
        datasheet.flag_rows_present(datasheet.read_values(CASES / "values.csv"), "3857efb")
    with pytest.raises(datasheet.DatasheetError, match="bod_steady"):
        datasheet.flag_rows_present([value for value in flag_values() if value["row"] != "bod_steady"], "b20b6a5")
    datasheet.flag_rows_present(flag_values(), "b20b6a5")


def test_the_flag_section_gives_the_run_its_figures_and_sources():
    _, rows = datasheet.limits(ROOT)
    text = datasheet.flag_section(CASES / "run", flag_values(), rows, CORNERS, "b20b6a5")
    assert "sign-off run b20b6a5" in text
    assert "| Falling threshold | 1.212 | 1.227 | 1.234 | V | 1.21 to 1.25 | schematic, run b20b6a5 |" in text
    assert "| Response, fall or rise | 3.00 | 4.00 | 6.50 | us | at most 20 | extracted core, run b20b6a5 |" in text
    assert "| Current from vdd | 1.30 | 1.70 | 1.80 | uA | at most 2.5 | schematic, run b20b6a5 |" in text
    assert "1.230 V and 1.260 V, a hysteresis of 30 mV" in text


def test_a_worst_over_unlike_cases_gives_its_greatest_alone(monkeypatch):
    names = ("bod_response", "bod_failsafe")
    monkeypatch.setattr(datasheet, "CHARACTERISTICS", tuple(row for row in datasheet.CHARACTERISTICS if row[0] in names))
    _, rows = datasheet.limits(ROOT)
    status = {rows[name]["about"]: "met" for name in names}
    text = datasheet.characteristics(CASES / "run", flag_values(), rows, CORNERS, status, "b20b6a5")
    assert "typical is the mean of the 2 tt values, at tt and slow alone | 3.00 | 4.00 | 6.50 | us | at most 20 | met |" in text
    assert "10 us supply ramp, greatest of 2 values a run, at tt alone |  |  | 0.0200 | V | at most 0.1 | met |" in text


def test_a_pending_row_that_the_run_left_unmeasured_may_lack_values(tmp_path):
    without = [value for value in flag_values() if value["row"] != "bod_steady"]
    datasheet.flag_rows_present(without, "b20b6a5", {"bod_steady"})
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("# open items\ntokar:spec:bod_steady  unmet: toggles\ntokar:faults:x  why\n")
    assert datasheet.pending_rows(tmp_path) == {"bod_steady"}
    rows = {"bod_steady": {"name": "bod_steady", "about": "steady"}, "bod_fall": {"name": "bod_fall"}}
    status = {"steady": "not measured", "bod_fall": "met"}
    assert datasheet.unmeasured(rows, status, {"bod_steady", "bod_fall"}) == {"bod_steady"}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pending_rows(tmp_path / "nowhere")
