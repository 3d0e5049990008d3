import pytest

from thule_biquad import bench, trimmed
from thule_biquad.measure import MeasurementError

NETLIST = """* two tail units, a pair device and a gate switch
.subckt other a b
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
.subckt ota_prog inp inn out vbt vdd vss
XM4 s1 gm7 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 w=2 l=1 mult=128 m=128
XM9 vss gm0 s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1
XM22 d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=6 l=4 mult=2 m=2
XM31 gm6 man6 vbt vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM8 d1 gx1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
C1 d1 vss 1f
.ends ota_prog
"""


def tails():
    return trimmed.tail_units(trimmed.mos_devices(NETLIST))


def test_tail_units_are_the_gated_units_from_a_pair_source_to_vss():
    assert [device[0] for device in tails()] == ["xm4", "xm9"]


def test_mos_devices_read_one_subcircuit_only():
    names = [device[0] for device in trimmed.mos_devices(NETLIST)]
    assert names == ["xm4", "xm9", "xm22", "xm31", "xm8"]


@pytest.mark.parametrize("text", ["", NETLIST.replace(".ends ota_prog", ""), NETLIST + NETLIST])
def test_mos_devices_fail_without_exactly_one_whole_subcircuit(text):
    with pytest.raises(bench.BenchError):
        trimmed.mos_devices(text)


def test_tail_units_fail_when_there_are_none():
    with pytest.raises(bench.BenchError):
        trimmed.tail_units([("xm1", "d1", "inp", "s1", "vss", "sky130_fd_pr__nfet_01v8")])


def log(values):
    """ngspice's print lines for every tail unit of every OTA; values maps (instance, device) to (vgs, vds, vdsat)."""
    lines = []
    for (instance, name), (vgs, vds, vdsat) in values.items():
        path = f"@m.x_core.{instance}.{name}.msky130_fd_pr__nfet_01v8"
        lines += [f"{path}[id] = 1.0e-05", f"{path}[vgs] = {vgs}", f"{path}[vds] = {vds}", f"{path}[vdsat] = {vdsat}"]
    return "\n".join(lines) + "\n"


def every_unit(vgs=0.55, vds=0.2, vdsat=0.07):
    return {(instance, name): (vgs, vds, vdsat) for instance in trimmed.OTA_INSTANCES for name in ("xm4", "xm9")}


def test_headroom_is_vds_less_four_thermal_voltages_in_weak_inversion():
    margin, unit = trimmed.read_headroom(log(every_unit()), tails(), 27.0)
    assert margin == pytest.approx(0.2 - 4 * 8.617333e-5 * 300.15, abs=1e-6)


def test_headroom_uses_vdsat_where_it_exceeds_four_thermal_voltages():
    margin, _ = trimmed.read_headroom(log(every_unit(vdsat=0.3)), tails(), 27.0)
    assert margin == pytest.approx(-0.1)


def test_headroom_floor_follows_temperature():
    cold, _ = trimmed.read_headroom(log(every_unit()), tails(), -40.0)
    hot, _ = trimmed.read_headroom(log(every_unit()), tails(), 85.0)
    assert cold - hot == pytest.approx(4 * 8.617333e-5 * 125, rel=1e-6)


@pytest.mark.parametrize("worst", [("x_in", "xm4"), ("x_damp", "xm9")])
def test_headroom_picks_the_smallest_margin_wherever_it_is(worst):
    values = every_unit()
    values[worst] = (0.55, 0.09, 0.07)
    margin, unit = trimmed.read_headroom(log(values), tails(), 27.0)
    assert unit == f"{worst[0]}.{worst[1]}"
    assert margin < 0


def test_headroom_leaves_out_units_that_are_off():
    values = every_unit()
    values["x_int1", "xm9"] = (0.0, 0.01, 0.05)
    margin, _ = trimmed.read_headroom(log(values), tails(), 27.0)
    assert margin > 0


def test_headroom_fails_on_a_missing_or_garbled_unit():
    values = every_unit()
    del values["x_int2", "xm4"]
    with pytest.raises(bench.BenchError, match="no operating point"):
        trimmed.read_headroom(log(values), tails(), 27.0)
    with pytest.raises(bench.BenchError, match="not a number"):
        trimmed.read_headroom(log(every_unit()).replace("= 0.2", "= nonsense", 1), tails(), 27.0)


def test_headroom_fails_when_every_unit_is_off():
    with pytest.raises(bench.BenchError, match="no tail unit is on"):
        trimmed.read_headroom(log(every_unit(vgs=0.0)), tails(), 27.0)


@pytest.mark.parametrize("order", [1, -1])
def test_swing_at_takes_the_two_runs_nearest_the_target(order):
    # THD rises 2 dB for every dB of swing through (0.1 V, -44 dBc): -40 dBc lies at 0.1 * 10^(4/40)
    points = [(0.1, -44.0), (0.2, -44.0 + 2 * 20 * 0.30103), (0.02, -72.0)][::order]
    assert trimmed.swing_at(points, -40.0) == pytest.approx(0.1 * 10 ** 0.1, rel=1e-6)


def test_swing_at_needs_two_runs():
    with pytest.raises(MeasurementError):
        trimmed.swing_at([(0.1, -40.0)], -40.0)


def test_peak_lines_scale_the_drive_by_the_ac_gain_before_the_transient():
    lines = trimmed.peak_lines("high", 54, 0.1, 2e5, "thd.dat").splitlines()
    assert lines.index("ac lin 1 200000 200000") < lines.index("alterparam amp = $drivevalue")
    assert lines.index("alterparam amp = $drivevalue") < next(index for index, line in enumerate(lines)
                                                              if line.startswith("tran "))
    assert "let drive = 0.1/abs(v(vout) - v(vcm))" in lines
