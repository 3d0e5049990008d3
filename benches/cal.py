"""cal: the start-up calibration at each target, the logic's search on the model and its end on the transistors.

The replica's gm/C is measured on the transistors at five words around each
target, four codes apart, which span the codes that a target lands on over
the corners. The logic then runs its whole search under d_cosim on a model
replica that follows those figures, at 10 and 8 MHz. The last two decisions of each
search are repeated on the transistor blocks with the comparator, against the
model and against the sign of their own capacitors' difference, the filter's
cutoff is taken by .ac at the word that the calibration wrote, and one decision
on the whole core shows how far vcm moves.

A search that the logic ends with fail leaves the word it had, which the
cutoff then reads. A mismatch sample runs the search through the logic's
Python reference, at 10 MHz only, because the logic itself does not change
from sample to sample.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from thule_biquad import bench, calibration, replica
from thule_biquad.law import scaled_word
from thule_biquad.measure import MeasurementError

# The comparator's band on the transistors, where it may tie or go either way.
# At ss_hot it tied at +0.44 mV and at ff_cold it decided above at -0.26 mV,
# about 0.2 % of gm/C.
BAND_MV = 0.5
STOP = {"1m": 1.2e-3, "100k_high": 1.2e-3, "100k_low": 1.2e-3, "10k": 6e-3}

header, netlist, run = bench.environment()
vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
mismatch = "MC_MM_SWITCH=1" in header.read_text()
# five words four codes apart at the corners, three eight apart in a mismatch sample
span = (-8, 0, 8) if mismatch else (-8, -4, 0, 4, 8)


def replica_points(target):
    """(word value, gm/C per second) of the transistor replica around the target's nominal code, and the
    string's levels at the nominal code."""
    points = {}
    for offset in span:
        code = min(max(target.code + offset, 0), 63)
        man, exp = bench.word(code)
        label = f"{target.name}_c{code}"
        found = replica.integration(header, netlist, run, target, man, exp, label)
        points[man << exp] = found[f"gc_{label}_per_us"] * 1e6
        if offset == 0:
            levels = replica.levels_of(found, label)
    return sorted(points.items()), levels


def logic_search(target, points, clock):
    # points: the replica's figures and the string's levels, as replica_points gives them
    """Duration, final DAC word and decisions of the logic's search under d_cosim."""
    label = f"search_{target.name}_{clock / 1e6:g}mhz"
    folder = run / label
    folder.mkdir(exist_ok=True)
    replica.copy_logic(folder)
    figures, levels = points
    deck = replica.model_deck(f"cal: {label}", header, target, figures, clock, STOP[target.name], levels)
    bench.run(deck, folder, "search")
    changes = replica.read_vcd(folder / "search.vcd")
    start, done, fail = (replica.rises(changes, name) for name in ("d_busy", "d_done", "d_fail"))
    if not start or not (done or fail):
        raise bench.BenchError(f"{folder}: the search did not {'end' if start else 'start'}")
    end = (done or fail)[0]
    man = sum(replica.value_at(changes, f"d_m{bit}", end + 1e-6) << bit for bit in range(8))
    exp = sum(replica.value_at(changes, f"d_e{bit}", end + 1e-6) << bit for bit in range(3))
    return end - start[0], (man, exp), replica.read_trace(changes), bool(fail)


def reference_word(target, points):
    """The DAC word that the logic's reference writes for the target, decided on the model."""
    figures, levels = points
    turn = replica.threshold(target, levels)

    def decide(index):
        gc = replica.interpolate_log(figures, calibration.index_value(index))
        return int(gc > turn), int(gc < turn)

    index = [target.name for target in replica.CAL_TARGETS].index(target.name)
    outcome = calibration.calibrate(decide, index, bench.law(), calibration.read_correction(
        bench.root() / "rtl" / "cal_table.svh"))
    if not outcome.done:
        raise bench.BenchError(f"{target.name}: the reference calibration ended with {outcome.reason}")
    man, exp, _ = scaled_word(*bench.law()[outcome.code], outcome.fraction, wide=True)
    return man, exp


def check(target, index, direct, swapped):
    """One decision of the search on the transistor blocks, against their own capacitors and the model.

    Returns whether the comparator on the transistors decided against the sign
    of the capacitors' difference (outside BAND_MV), and the model's
    gm/C error in per cent, from the same difference.
    """
    found = replica.transistor_decision(header, netlist, run, target, index, f"check_{target.name}_{index}", vdd)
    figures, levels = points[target.name]
    span_mv = 1e3 * (levels.high + levels.low)
    gc = replica.interpolate_log(figures, calibration.index_value(index))
    model_mv = span_mv * (gc / replica.threshold(target, levels) - 1)
    error = 100 * abs(found[2] - model_mv) / span_mv
    expected = "above" if found[2] > BAND_MV else "below" if found[2] < -BAND_MV else None
    decided = replica.decision(*found[:2])
    print(f"cal: {target.name} at word index {index}: {found[2]:.3g} mV on the transistors, {model_mv:.3g} mV on "
          f"the model; transistors decide {decided}, the model {replica.decision(direct, swapped)}", file=sys.stderr)
    return expected is not None and decided != expected, error


def vcm_move(target, word):
    folder = run / "vcm"
    folder.mkdir(exist_ok=True)
    return replica.vcm_shift(header, netlist, folder, target, *word)


def cutoffs(words):
    folder = run / "cutoffs"
    folder.mkdir(exist_ok=True)
    control = "".join(bench.ac_lines(target.rng, target.code, f"cal_{target.name}.dat", dac_word=words[target.name])
                      for target in replica.CAL_TARGETS)
    bench.run(bench.filter_deck("cal: cutoff at the calibrated words", header, netlist, control), folder, "cutoffs")
    return {target.name: bench.measured_cutoff(folder / f"cal_{target.name}.dat") for target in replica.CAL_TARGETS}


# three ngspice runs at a time, one thread each
try:
    if not vdd > 0:
        raise bench.BenchError("SIGNOFF_VDD is not set")
    with ThreadPoolExecutor(max_workers=3) as pool:
        points = dict(zip((target.name for target in replica.CAL_TARGETS),
                          pool.map(replica_points, replica.CAL_TARGETS)))
        if mismatch:
            words = {target.name: reference_word(target, points[target.name]) for target in replica.CAL_TARGETS}
        else:
            runs = [(target, clock) for target in replica.CAL_TARGETS for clock in (10e6, 8e6)]
            searches = dict(zip(runs, pool.map(lambda run: logic_search(run[0], points[run[0].name], run[1]), runs)))
            failures = 0
            for (target, clock), (duration, word, decisions, failed) in searches.items():
                print(f"cal_time_{target.name}_{clock / 1e6:g}mhz_ms = {duration * 1e3:.5g}")
                failures += failed
                if failed:
                    print(f"cal: {target.name} at {clock / 1e6:g} MHz: the logic reports fail", file=sys.stderr)
            words = {target.name: searches[target, 10e6][1] for target in replica.CAL_TARGETS}
            checks = [(target, *decision) for target in replica.CAL_TARGETS
                      for decision in searches[target, 10e6][2][-2:]]
            first = replica.CAL_TARGETS[0]
            vcm = pool.submit(vcm_move, first, words[first.name])
            results = list(pool.map(lambda item: check(*item), checks))
            move, excursion = vcm.result()
            print(f"cal_decision_mismatches = {sum(wrong for wrong, _ in results)}")
            print(f"cal_model_err_pct = {max(error for _, error in results):.4g}")
            print(f"cal_failures = {failures}")
            print(f"cal_vcm_shift_mv = {move:.4g}")
            print(f"cal_vcm_excursion_mv = {excursion:.4g}")
    targets = {target.name: target.hz for target in replica.CAL_TARGETS}
    for name, cutoff in cutoffs(words).items():
        man, exp = words[name]
        print(f"cal_word_{name} = {man << exp}")
        print(f"cal_err_{name}_pct = {100 * (cutoff / targets[name] - 1):.4g}")
except (bench.BenchError, MeasurementError, calibration.CalibrationError) as error:
    sys.exit(f"cal: {error}")
