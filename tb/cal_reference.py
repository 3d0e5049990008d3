"""Every search of the calibration bench's log against the Python reference (thule_biquad.calibration)."""
import argparse
import re
import sys
from pathlib import Path

from thule_biquad import bench, calibration

# mode numbers of the bench's comparator
DECIDING, STUCK_LOW, STUCK_HIGH, TIED = range(4)

CASE = re.compile(r"^case target (\d) clock (\d) threshold (\S+) offset (\S+) mode (\d): (done|fail) "
                  r"code (-?\d+) fraction (-?\d+), (\d+) cycles")


def decider(mode, threshold, offset):
    if mode == DECIDING:
        return calibration.comparator(threshold, offset)
    if mode == STUCK_LOW:
        return lambda index: (0, 0)
    # stuck high, and a tie whose level changes from one decision to the next
    return lambda index: (1, 1)


def check(lines, law, table):
    """Messages for every case whose outcome differs from the reference, and the number of cases."""
    messages = []
    cases = 0
    for line in lines:
        match = CASE.match(line)
        if not match:
            continue
        cases += 1
        target, _, threshold, offset, mode = (int(match[1]), int(match[2]), float(match[3]), float(match[4]),
                                              int(match[5]))
        outcome = calibration.calibrate(decider(mode, threshold, offset), target, law, table)
        logged = (match[6] == "done", int(match[7]), int(match[8]))
        if outcome.done != logged[0] or (outcome.done and (outcome.code, outcome.fraction) != logged[1:]):
            messages.append(f"{line.strip()}: reference {'done' if outcome.done else 'fail'} "
                            f"code {outcome.code} fraction {outcome.fraction}")
    return messages, cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="output of biquad_cal_tb")
    parser.add_argument("table", type=Path, help="the cal_table.svh the bench was built with")
    arguments = parser.parse_args()
    try:
        table = calibration.read_correction(arguments.table)
        lines = arguments.log.read_text().splitlines()
    except (calibration.CalibrationError, OSError) as error:
        sys.exit(f"cal_reference: {error}")
    messages, cases = check(lines, bench.law(), table)
    for message in messages:
        print(f"FAIL {message}")
    if cases == 0:
        print("FAIL no searches in the log")
    print(f"reference_cases = {cases}")
    print(f"reference_failures = {len(messages) + (cases == 0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
