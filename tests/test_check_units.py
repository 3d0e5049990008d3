"""Exact unit counts of an extracted netlist against its schematic (tools/check_units.py)."""
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "units_schematic.spice"
EXTRACTED = CASES / "units_extracted.spice"
MOVED_UNIT = CASES / "units_moved_unit.patch"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


check_units = load("check_units")
merge_parallel = load("merge_parallel")


def merged(text):
    return merge_parallel.merge(text)[0]


def differences(schematic, extracted):
    return check_units.compare(schematic, extracted)[0]


def test_a_matching_pair_passes_merged_and_unmerged():
    schematic = SCHEMATIC.read_text()
    assert differences(schematic, merged(EXTRACTED.read_text())) == []
    assert differences(schematic, EXTRACTED.read_text()) == []
    _, summary = check_units.compare(schematic, merged(EXTRACTED.read_text()))
    assert summary == "6 device groups, 8 units in the schematic, 8 extracted (2 dummy units left out)"


def test_the_command_passes_a_matching_pair(tmp_path):
    out = tmp_path / "merged.spice"
    assert merge_parallel.main(["merge_parallel", str(EXTRACTED), str(out)]) == 0
    assert check_units.main(["check_units", str(SCHEMATIC), str(out)]) == 0


def test_one_unit_moved_to_the_other_tail_half_fails(tmp_path, capsys):
    copy = tmp_path / "tests" / "cases" / EXTRACTED.name
    copy.parent.mkdir(parents=True)
    shutil.copy(EXTRACTED, copy)
    subprocess.run(["patch", "-p1", "-s", "-i", str(MOVED_UNIT)], cwd=tmp_path, check=True)
    out = tmp_path / "merged.spice"
    assert merge_parallel.main(["merge_parallel", str(copy), str(out)]) == 0

    assert check_units.main(["check_units", str(SCHEMATIC), str(out)]) == 1
    errors = capsys.readouterr().err
    assert "schematic 2, extracted 1: sky130_fd_pr__nfet_01v8 s1 g1 vss vss w=2 l=1" in errors
    assert "schematic 2, extracted 3: sky130_fd_pr__nfet_01v8 s2 g1 vss vss w=2 l=1" in errors
    assert "FAIL, 2 differences" in errors


@pytest.mark.parametrize("schematic_units, extracted_units", [(3, 2), (2, 3)])
def test_a_unit_more_on_either_side_fails(schematic_units, extracted_units):
    schematic = SCHEMATIC.read_text().replace("mult=2 m=2\nxtb0", f"mult={schematic_units} m={schematic_units}\nxtb0")
    extracted = EXTRACTED.read_text()
    if extracted_units == 3:
        extracted = extracted.replace("X3 s2 g0", "X10 s1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1\nX3 s2 g0")
    found = differences(schematic, merged(extracted))
    assert found == [f"schematic {schematic_units}, extracted {extracted_units}: "
                     "sky130_fd_pr__nfet_01v8 s1 g1 vss vss w=2 l=1"]


def test_a_net_that_magic_named_itself_fails():
    extracted = EXTRACTED.read_text().replace("X0 s1 g0", "X0 a_120_340# g0")
    found = differences(SCHEMATIC.read_text(), merged(extracted))
    assert "extracted net a_120_340# is not in the schematic (a net that the layout does not label)" in found
    assert "schematic 1, extracted 0: sky130_fd_pr__nfet_01v8 s1 g0 vss vss w=2 l=1" in found


@pytest.mark.parametrize("change", [
    lambda t: t.replace("X6 g1 man1 vbt vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5",
                        "X6 g1 man1 vbt vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=1"),
    lambda t: t.replace("w=0.5 l=0.15", "w=0.5 l=0.3"),
    lambda t: t.replace("X6 g1 man1 vbt vss", "X6 g1 man1 vbt vdd"),
    lambda t: t.replace("X9 s1 s2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X9 s2 s1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10"),
    lambda t: t.replace("X7 vss vss vss vss", "X7 vss g1 vss vss"),
])
def test_a_changed_width_length_net_or_load_fails(change):
    assert differences(SCHEMATIC.read_text(), change(EXTRACTED.read_text()))


def test_ports_in_another_order_fail():
    extracted = EXTRACTED.read_text().replace(".subckt tail s1 s2", ".subckt tail s2 s1")
    assert differences(SCHEMATIC.read_text(), extracted) == [
        "ports differ: schematic s1 s2 g0 g1 man1 vbt vss, extracted s2 s1 g0 g1 man1 vbt vss"]


@pytest.mark.parametrize("garble, which, message", [
    (lambda t: t.replace("w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n", "w=two l=1\n", 1), "schematic", "unreadable value"),
    (lambda t: t.replace(" w=10", ""), "schematic", "no w"),
    (lambda t: t.replace(".subckt tail s1 s2 g0 g1 man1 vbt vss", ""), "schematic", "outside the .subckt"),
    (lambda t: "* nothing\n", "extracted", "no .subckt"),
    (lambda t: t.replace(".ends tail", ""), "extracted", "no .ends"),
    (lambda t: t.replace("mult=2 m=2", "mult=2 m=3", 1), "schematic", "mult and m differ"),
    (lambda t: t.replace("xc s1 s2 sky130_fd_pr__cap_mim_m3_1", "xc s1 s2 mimcap"), "schematic", "not a kit device"),
    (lambda t: t.replace("C0 s1 s2 1.2e-15", "R0 s1 s2 100"), "extracted", "unread line"),
    (lambda t: t.replace("xc s1 s2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10", "c0 s1 s2 1p"), "schematic", "unread line"),
    (lambda t: t.replace("X6 g1 man1 vbt vss", "X6 g1 man1 vbt"), "extracted", "four nets"),
    (lambda t: t + ".subckt other a b\n.ends other\n", "extracted", "more than one"),
    (lambda t: t.replace(".ends tail", ".param w=1\n.ends tail"), "schematic", "unread line"),
])
def test_garbled_netlists_fail(garble, which, message):
    schematic, extracted = SCHEMATIC.read_text(), EXTRACTED.read_text()
    if which == "schematic":
        schematic = garble(schematic)
    else:
        extracted = garble(extracted)
    with pytest.raises(check_units.UnitError, match=message):
        check_units.compare(schematic, extracted)


def test_an_empty_subcircuit_fails():
    with pytest.raises(check_units.UnitError, match="no devices"):
        check_units.compare(".subckt tail a\n.ends tail\n", EXTRACTED.read_text())


def test_the_command_fails_on_a_missing_file(tmp_path, capsys):
    assert check_units.main(["check_units", str(SCHEMATIC), str(tmp_path / "none.spice")]) == 1
    assert "check_units:" in capsys.readouterr().err
    assert check_units.main(["check_units", str(SCHEMATIC)]) == 2
