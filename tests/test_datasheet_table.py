import importlib.util
from pathlib import Path

import pytest

TOOL = Path(__file__).parents[1] / "tools" / "make_datasheet_table.py"
spec = importlib.util.spec_from_file_location("make_datasheet_table", TOOL)
table_tool = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table_tool)


def test_limits_read_as_written():
    assert table_tool.limit({"min": -4, "max": 4, "unit": "%"}) == "-4 to 4 %"
    assert table_tool.limit({"max": 0.6, "unit": "mA"}) == "at most 0.6 mA"
    assert table_tool.limit({"min": 60}) == "at least 60"


def test_replace_keeps_the_text_around_the_markers():
    text = "head\n<!-- spread: begin -->\nold\n<!-- spread: end -->\ntail\n"
    assert table_tool.replace(text, "spread", "new") == "head\n<!-- spread: begin -->\nnew\n<!-- spread: end -->\ntail\n"


@pytest.mark.parametrize("text", ["no markers", "<!-- spread: begin --><!-- spread: begin --><!-- spread: end -->"])
def test_replace_fails_without_one_pair_of_markers(text):
    with pytest.raises(SystemExit):
        table_tool.replace(text, "spread", "new")


def test_spread_is_against_tt_with_least_and_greatest(tmp_path):
    for corner, scale in (("tt", 1.0), ("ss_hot", 0.75), ("ff_cold", 1.4), ("ss_cold", 0.99)):
        folder = tmp_path / "ac" / corner
        folder.mkdir(parents=True)
        folder.joinpath("post.log").write_text("".join(
            f"{name} = {scale * 100:.6g}\n" for name, _ in table_tool.SPREAD))
    lines = table_tool.spread(tmp_path, "a run").splitlines()
    assert lines[-1].endswith("| -25 % to +40 % |")
    assert "| 100 | 75 | 140 | 99 |" in lines[-1]


def test_spread_fails_on_a_missing_corner(tmp_path):
    with pytest.raises(SystemExit):
        table_tool.spread(tmp_path, "a run")


def write_log(folder, text):
    folder.mkdir(parents=True)
    folder.joinpath("post.log").write_text(text)


def test_drift_is_against_27_c_at_both_ends(tmp_path):
    write_log(tmp_path / "run" / "ac" / "tt", "fc_1m_khz = 1000\nfc_10k_khz = 10\n")
    write_log(tmp_path / "drift" / "ac" / "tt_temp_85.0", "fc_1m_khz = 900\nfc_10k_khz = 8.5\n")
    write_log(tmp_path / "drift" / "ac" / "tt_temp_-40.0", "fc_1m_khz = 1200\nfc_10k_khz = 11\n")
    lines = table_tool.drift(tmp_path / "drift", tmp_path / "run", "a run").splitlines()
    assert lines[-2].endswith("| 1000 | 1200 | 900 | +20.0 %, -10.0 % |")
    assert lines[-1].endswith("| 10 | 11 | 8.5 | +10.0 %, -15.0 % |")


def test_drift_fails_without_both_temperatures(tmp_path):
    write_log(tmp_path / "run" / "ac" / "tt", "fc_1m_khz = 1000\nfc_10k_khz = 10\n")
    write_log(tmp_path / "drift" / "ac" / "tt_temp_85.0", "fc_1m_khz = 900\nfc_10k_khz = 8.5\n")
    with pytest.raises(SystemExit, match="expected -40 and 85"):
        table_tool.drift(tmp_path / "drift", tmp_path / "run", "a run")


def test_bench_figures_fail_on_a_garbled_value(tmp_path):
    write_log(tmp_path / "dr" / "tt", "swing_1m_vpp = lots\n")
    with pytest.raises(SystemExit, match="not a number"):
        table_tool.bench_figures(tmp_path, "dr", "tt")


def test_corner_table_fails_on_a_missing_figure(tmp_path):
    for bench in ("dr", "trimmed", "dr_trimmed"):
        for corner in table_tool.CORNERS:
            write_log(tmp_path / bench / corner, "code_10k = 8\n")
    with pytest.raises(SystemExit, match="no "):
        table_tool.corners(tmp_path, "a run")


def test_bench_figures_take_a_deck_echo_and_the_post_first(tmp_path):
    folder = tmp_path / "pd" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Circuit: pd\nidd_pd = -6.04e-09\npd_current_ua = 0.00604\nnote = text\n"
                                    "wakeup_us = 99\n")
    (folder / "post.log").write_text("wakeup_us = 10.64\n")
    figures = table_tool.bench_figures(tmp_path, "pd", "tt")
    assert figures["pd_current_ua"] == 0.00604 and figures["wakeup_us"] == 10.64 and "note" not in figures


VALUES = [{"row": "thd", "where": "tt", "value": "-44.5"}, {"row": "thd", "where": "ss_cold", "value": "-41.9"}]


def test_table_gives_least_typical_and_greatest(monkeypatch):
    monkeypatch.setattr(table_tool, "rows", lambda: [{"name": "thd", "figure": "thd.thd_dbc", "max": -40,
                                                      "unit": "dBc", "about": "THD"}])
    line = table_tool.table(VALUES, "a run").splitlines()[-1]
    assert line == "| THD | -44.5 | -44.5 | -41.9 | at most -40 dBc | thd | transistors, extracted ota_prog |"


CAL_ROW = {"name": "cal_err_1m_pct", "figure": "cal.cal_err_1m_pct", "min": -4, "max": 4, "unit": "%",
           "about": "cutoff after a calibration to 1 MHz"}


def test_a_row_listed_as_not_built_is_printed_so(monkeypatch):
    monkeypatch.setattr(table_tool, "rows", lambda: [CAL_ROW])
    pending = "biquad:spec:thd_trimmed_1mhz     -34.5 dBc at ff_cold\nbiquad:spec:cal_err_*    not built yet: no cal bench\n"
    line = table_tool.table(VALUES, "a run", pending).splitlines()[-1]
    assert line.startswith("| cutoff after a calibration to 1 MHz | not built |")
    assert line.endswith("| -4 to 4 % | cal | listed in signoff/pending |")


@pytest.mark.parametrize("pending", ["", "biquad:spec:cal_err_*    -3.1 % at ff_cold, three attempts\n",
                                     "biquad:spec:thd_*    not built yet\n", "garbled line\n"])
def test_a_row_without_a_value_fails_unless_listed_as_not_built(monkeypatch, pending):
    monkeypatch.setattr(table_tool, "rows", lambda: [CAL_ROW])
    with pytest.raises(SystemExit):
        table_tool.table(VALUES, "a run", pending)
