"""Operating point of the idd bench's quiet transient."""
import os
from pathlib import Path

from thule_biquad.bench import check_operating_points

print(f"op_mv = {1e3 * check_operating_points(Path(os.environ['SIGNOFF_DIR'])):.3g}")
