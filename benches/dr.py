"""dr: 1%-THD output swing over in-band output noise, at the 1 MHz and 10 kHz settings.

The swing comes from two transient amplitudes and a check run at the estimate.
The tone is at one fifth of the setting's nominal cutoff, and the noise is
integrated from 10 Hz to the cutoff measured in the same run.
"""
import sys

from thule_biquad import bench
from thule_biquad.measure import dr_db, integrated_noise, read_wrdata, swing_for_thd, thd, tone

SETTINGS = {"1m": ("high", bench.HIGH_1M_CODE), "10k": ("low", bench.LOW_10K_CODE)}
FIRST_DRIVES = {"1m": (0.1, 0.2), "10k": (0.03, 0.06)}
TARGET_DBC = -40.0
CHECK_DB = 1.0

header, netlist, run = bench.environment()


def small_signal(name, rng, code):
    """Cutoff of the setting and integrated output noise up to it."""
    fc_nominal = bench.nominal_cutoff(rng, code)
    control = (bench.ac_lines(rng, code, f"dr_{name}_ac.dat")
               + f"noise v(vout) Vsig dec 40 10 {3 * fc_nominal:.6g}\n"
               + "setplot noise1\n"
               + f"wrdata dr_{name}_noise.dat onoise_spectrum\n")
    bench.run(bench.filter_deck(f"dr: {name} small signal", header, netlist, control), run, f"dr_{name}_ac")
    fc = bench.measured_cutoff(run / f"dr_{name}_ac.dat")
    data = read_wrdata(run / f"dr_{name}_noise.dat")
    return fc, integrated_noise(data["frequency"], data["onoise_spectrum"], 10.0, fc)


def tone_run(name, rng, code, amplitude, index):
    """Output swing (Vpp of the fundamental) and THD for one drive amplitude."""
    ftone = bench.nominal_cutoff(rng, code) / 5
    period = 1 / ftone
    control = (bench.select(rng, code)
               + f"alterparam amp = {amplitude:.6g}\nalterparam ftone = {ftone:.6g}\nreset\n"
               + f"tran {period / 512:.4g} {8 * period:.4g} {3.5 * period:.4g} {period / 256:.4g}\n"
               + f"wrdata dr_{name}_{index}.dat v(vout) v(vcm)\n")
    bench.run(bench.filter_deck(f"dr: {name} tone {index}", header, netlist,
                                "option reltol=1e-4\n" + control), run, f"dr_{name}_{index}")
    data = read_wrdata(run / f"dr_{name}_{index}.dat")
    time, vout = data["time"], data["v(vout)"] - data["v(vcm)"]
    return 2 * abs(tone(time, vout, ftone, periods=4)), thd(time, vout, ftone, periods=4)


for name, (rng, code) in SETTINGS.items():
    fc, noise = small_signal(name, rng, code)
    drives = list(FIRST_DRIVES[name])
    points = [tone_run(name, rng, code, drive, index) for index, drive in enumerate(drives)]
    for attempt in range(3):
        nearest = sorted(range(len(points)), key=lambda index: abs(points[index][1] - TARGET_DBC))[:2]
        (a1, t1), (a2, t2) = (points[index] for index in nearest)
        estimate = swing_for_thd(a1, t1, a2, t2, TARGET_DBC)

        # drive scaled by the nearest run's gain, kept within a factor of 3 of it
        closest = nearest[0]
        gain = points[closest][0] / (2 * drives[closest])
        drive = min(max(estimate / (2 * gain), drives[closest] / 3), 3 * drives[closest])
        drives.append(drive)
        check = tone_run(name, rng, code, drive, len(points))
        points.append(check)
        if abs(check[1] - TARGET_DBC) <= CHECK_DB:
            break
    else:
        print(f"dr: {name} check run missed {TARGET_DBC} dBc by more than {CHECK_DB} dB after 3 tries", file=sys.stderr)
        sys.exit(1)
    swing, check_thd = check
    print(f"fc_{name}_khz = {fc / 1e3:.5g}")
    print(f"noise_{name}_uv = {noise * 1e6:.4g}")
    print(f"swing_{name}_vpp = {swing:.4g}")
    print(f"check_thd_{name}_dbc = {check_thd:.4g}")
    print(f"dr_{name}_db = {dr_db(swing, noise):.4g}")
sys.exit(0)
