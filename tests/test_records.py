"""Design records: corner headers, device lists, operating points, noise summaries and DC levels."""
import math
from pathlib import Path

import pytest

from thule_biquad import bench, records
from thule_biquad.measure import read_wrdata

CASES = Path(__file__).parent / "cases"
NMOS = records.Device("xm1", "sky130_fd_pr__nfet_01v8", "n")
PMOS = records.Device("xm3", "sky130_fd_pr__pfet_01v8", "p")


# corner headers

def test_typical_header_matches_the_bench_header():
    def body(text):
        return [line for line in text.splitlines() if not line.startswith("*")]
    assert body(records.corner_header("tt")) == [line.replace("vdd = ", "vdd=") for line in body(bench.TT_HEADER)]


def test_ss_cold_header_matches_signoff():
    expected = (CASES / "records_ss_cold_header.spice").read_text()
    assert records.corner_header("ss_cold", pdk_root="/opt/pdk") == expected


def test_corners_differ_where_they_should():
    hot, cold = records.corner_header("ss_hot"), records.corner_header("ff_cold")
    assert ".temp 85\n" in hot and ".param vdd=1.62\n" in hot and "res_high__cap_high.spice" in hot
    assert ".temp -40\n" in cold and ".param vdd=1.98\n" in cold and "parameters_fet_ff.spice" in cold
    assert "res_low__cap_low__lin.spice" in cold and "parameters_res_low.spice" in cold


def test_unknown_corner_fails():
    with pytest.raises(records.RecordError, match="unknown corner"):
        records.corner_header("nokit")


def test_thermal_voltage():
    assert records.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert records.thermal_voltage(-40) == pytest.approx(0.020091, rel=1e-4)


# device lists

def test_mos_devices_of_a_cell():
    text = (CASES / "records_cells.spice").read_text()
    devices = records.mos_devices(text, "amp")
    assert [device.name for device in devices] == ["xm1", "xm2", "xm3", "xm4", "xmt"]
    assert [device.channel for device in devices] == ["n", "n", "p", "p", "n"]
    assert devices[4].model == "sky130_fd_pr__nfet_01v8_lvt"
    assert records.mos_devices(text, "helper") == [records.Device("xh", "sky130_fd_pr__nfet_01v8", "n")]


def test_cell_without_devices_or_missing_fails():
    text = (CASES / "records_cells.spice").read_text()
    with pytest.raises(records.RecordError, match="no MOS"):
        records.mos_devices(text, "top")
    with pytest.raises(records.RecordError, match="no subcircuit"):
        records.mos_devices(text, "nocell")
    with pytest.raises(records.RecordError, match="no .ends"):
        records.mos_devices(".subckt amp a b\nxm1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1\n", "amp")


def test_instance_check():
    text = (CASES / "records_cells.spice").read_text()
    records.check_instance(text, "top", "x_amp", "amp")
    with pytest.raises(records.RecordError, match="not a amp"):
        records.check_instance(text, "top", "x_helper", "amp")
    with pytest.raises(records.RecordError, match="no instance"):
        records.check_instance(text, "top", "x_int2", "amp")


def test_project_cells_parse():
    top = Path(__file__).parent.parent
    ota = records.mos_devices((top / "cells" / "ota_prog.spice").read_text(), "ota_prog")
    names = [device.name for device in ota]
    assert {"xm1", "xm2", "xmd1", "xmd2", "xp1_out"} <= set(names) and len(names) == len(set(names))
    records.check_instance((top / "cells" / "biquad_core.spice").read_text(), "biquad_core", "x_int2", "ota_prog")


# operating points

def test_device_vector_name():
    assert (records.device_vector("x_int2", PMOS, "vdsat")
            == "@m.x_core.x_int2.xm3.msky130_fd_pr__pfet_01v8[vdsat]")


def write_points(tmp_path, rows):
    path = tmp_path / "op_devices.txt"
    path.write_text("".join(f"{name} = {value}\n" for name, value in rows))
    return path


def point_rows(instance, device, values):
    return [(records.device_vector(instance, device, name), value) for name, value in zip(records.OP_PARAMETERS, values)]


def test_operating_points_known_answer(tmp_path):
    placed = [("x_int2", NMOS), ("x_buf", PMOS)]
    path = write_points(tmp_path, point_rows("x_int2", NMOS, (2.5e-5, 0.9, 0.3, 0.1, 0.6))
                        + point_rows("x_buf", PMOS, (4.8e-6, 1.4, 0.7, 0.28, 1.1)))
    points = records.read_operating_points(path, placed)
    assert points[("x_int2", "xm1")] == {"id": 2.5e-5, "vgs": 0.9, "vds": 0.3, "vdsat": 0.1, "vth": 0.6}
    assert points[("x_buf", "xm3")]["vdsat"] == 0.28


def test_op_lines_print_every_parameter():
    lines = records.op_lines([("x_int2", NMOS), ("x_buf", PMOS)], "out.txt").splitlines()
    assert lines[0].endswith("> out.txt") and lines[1].endswith(">> out.txt")
    for parameter in records.OP_PARAMETERS:
        assert records.device_vector("x_buf", PMOS, parameter) in lines[1]


@pytest.mark.parametrize("damage", ["drop", "garble", "twice", "extra", "nan"])
def test_damaged_operating_points_fail(tmp_path, damage):
    rows = point_rows("x_int2", NMOS, (2.5e-5, 0.9, 0.3, 0.1, 0.6))
    if damage == "drop":
        rows = rows[:-1]
    elif damage == "garble":
        rows[2] = (rows[2][0], "0.3V?")
    elif damage == "twice":
        rows.append(rows[0])
    elif damage == "extra":
        rows += point_rows("x_buf", PMOS, (1, 1, 1, 1, 1))
    elif damage == "nan":
        rows[1] = (rows[1][0], "nan")
    with pytest.raises(records.RecordError):
        records.read_operating_points(write_points(tmp_path, rows), [("x_int2", NMOS)])


def test_missing_or_empty_operating_points_fail(tmp_path):
    with pytest.raises(records.RecordError, match="no such file"):
        records.read_operating_points(tmp_path / "none.txt", [("x_int2", NMOS)])
    with pytest.raises(records.RecordError, match="empty"):
        records.read_operating_points(write_points(tmp_path, []), [("x_int2", NMOS)])


def test_margin_known_answer_and_order():
    assert records.saturation_margin(0.3, 0.15, 27) == pytest.approx(0.15)
    assert records.saturation_margin(0.1, 0.3, 27) == pytest.approx(-0.2)
    assert records.saturation_margin(-0.3, 0.01, 27) == pytest.approx(0.3 - 4 * records.thermal_voltage(27))
    assert records.saturation_margin(0.3, 0.05, -40) == pytest.approx(0.3 - 4 * records.thermal_voltage(-40))


def test_status_by_role():
    saturated = {"vgs": 0.9, "vds": 0.3, "vdsat": 0.15}
    squeezed = {"vgs": 0.9, "vds": 0.1, "vdsat": 0.15}
    off = {"vgs": 0.0, "vds": 0.0, "vdsat": 0.03}
    assert records.status("ota_prog", "xm1", saturated, 27) == (pytest.approx(0.15), "saturated")
    assert records.status("ota_prog", "xm1", squeezed, 27)[1].startswith("FAULT")
    assert records.status("buffer", "xm1", squeezed, 27)[1].startswith("FAULT")
    assert records.status("ota_prog", "xta5", off, 27)[1] == "off"
    assert records.status("ota_prog", "xmd1", squeezed, 27)[1] == "triode degeneration"
    assert records.status("ota_prog", "xsm3_n", squeezed, 27)[1] == "switch"
    assert records.status("ota_prog", "xim0_p", off, 27)[1] == "bit inverter, off"
    assert records.status("buffer", "xmd1", squeezed, 27)[1].startswith("FAULT")


# noise summaries

def test_noise_summary_known_answer():
    total, parts = records.read_noise_summary(CASES / "records_noise_summary.txt")
    assert total == pytest.approx(35e-12, rel=1e-5)
    pair = parts["m.x_core.x_int2.xm1.msky130_fd_pr__nfet_01v8"]
    assert (pair.flicker, pair.thermal) == (pytest.approx(9e-12), pytest.approx(16e-12))
    assert parts["rsrc"] == (0.0, pytest.approx(4e-12))
    assert parts["r.x_core.x_buf.xrz.rhead"].total == pytest.approx(1e-12)
    assert len(parts) == 5


def test_noise_grouping_largest_first_in_both_orders():
    _, parts = records.read_noise_summary(CASES / "records_noise_summary.txt")
    for order in (list(parts.items()), list(reversed(parts.items()))):
        rows = records.group_noise(dict(order))
        assert [label for label, _ in rows] == ["x_int2.xm1", "x_buf.xrz", "rsrc", "x_buf.xm3"]
        assert rows[1][1].total == pytest.approx(5e-12)
        blocks = records.group_noise(dict(order), records.block_label)
        assert [(label, round(part.total * 1e12, 3)) for label, part in blocks] == [
            ("x_int2", 25.0), ("x_buf", 6.0), ("bench", 4.0)]


def test_element_labels():
    assert records.element_label("m.x_core.x_int2.xp1_out.msky130_fd_pr__pfet_01v8") == "x_int2.xp1_out"
    assert records.element_label("r.x_core.x_vcm.xrb1.rbody") == "x_vcm.xrb1"
    assert records.element_label("rsrc") == "rsrc"
    with pytest.raises(records.RecordError):
        records.element_label("m.xm1")


def damaged_summary(tmp_path, edit):
    lines = (CASES / "records_noise_summary.txt").read_text().splitlines()
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.endswith(".1overf = 3.000000e-06")],
    lambda lines: [line for line in lines if not line.startswith("onoise_total_rsrc")],
    lambda lines: [line for line in lines if not line.startswith("onoise_total = ")],
    lambda lines: lines + ["onoise_total.m.x_core.x_in.xm1.msky130_fd_pr__nfet_01v8 = 1.0e-06"],
    lambda lines: lines[:5] + ["onoise_total.m.x_core.x_int2.xm1 : 3e-6"] + lines[5:],
    lambda lines: [line.split(" = ")[0] + f" = {float(line.split(' = ')[1]) ** 2:.6e}" for line in lines],
    lambda lines: [],
], ids=["term dropped", "element dropped", "no total", "element without terms", "garbled", "squared", "empty"])
def test_damaged_noise_summary_fails(tmp_path, edit):
    with pytest.raises(records.RecordError):
        records.read_noise_summary(damaged_summary(tmp_path, edit))


def test_missing_noise_summary_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no such file"):
        records.read_noise_summary(tmp_path / "noise.txt")


def test_noise_sweep_ends_on_the_cutoff():
    assert records.noise_start(10, 1e6, 100) == pytest.approx(10)
    start = records.noise_start(10, 1.00123e6, 100)
    assert 10 <= start < 10 * 10 ** 0.01
    steps = 100 * math.log10(1.00123e6 / start)
    assert steps == pytest.approx(round(steps), abs=1e-9)
    for bad in ((0, 1e3, 10), (1e3, 10, 10), (10, 1e3, 0)):
        with pytest.raises(records.RecordError):
            records.noise_start(*bad)


# DC levels

def test_dc_levels_known_answer():
    rows = records.dc_levels(read_wrdata(CASES / "records_dc_sweep.txt"))
    assert len(rows) == 3
    for row, vin in zip(rows, (-0.1, 0.0, 0.1)):
        assert row == pytest.approx((vin, vin + 0.001, vin - 0.002, vin - 0.003), abs=1e-9)


def test_dc_levels_missing_vector_fails():
    data = read_wrdata(CASES / "records_dc_sweep.txt")
    del data["v(x_core.y)"]
    with pytest.raises(records.RecordError, match="x_core.y"):
        records.dc_levels(data)
