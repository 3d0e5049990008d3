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
    with pytest.raises(OSError):
        table_tool.spread(tmp_path, "a run")
