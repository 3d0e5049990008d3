"""cal_replica: the two integrations of one calibration decision at each target's nominal word.

The controls follow the calibration logic's timing at 10 MHz with the
comparator idle. Each target prints the capacitors' final difference, the
replica's effective gm/C and the offset that the reversal cancels.
"""
import sys

from thule_biquad import bench, replica

header, netlist, run = bench.environment()
try:
    for target in replica.CAL_TARGETS:
        man, exp = bench.word(target.code)
        for name, value in replica.integration(header, netlist, run, target, man, exp, target.name).items():
            print(f"{name} = {value:.5g}")
except bench.BenchError as error:
    sys.exit(f"cal_replica: {error}")
