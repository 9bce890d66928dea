import os
import subprocess
import sys
from pathlib import Path

import numpy as np


def pulses(points, rises, falls, vdd=1.8, edge=1e-9, start_high=False):
    """A rail-to-rail signal on the time points, with linear ramps of the given length at the given edges."""
    level = np.full_like(points, vdd if start_high else 0.0)
    events = sorted([(time, True) for time in rises] + [(time, False) for time in falls])
    for time, rising in events:
        ramp = np.clip((points - time) / edge, 0, 1)
        if rising:
            level = np.where(points >= time, np.maximum(level, ramp * vdd), level)
        else:
            level = np.where(points >= time, np.minimum(level, (1 - ramp) * vdd), level)
    return level


def run_post(folder, module, data_name, text):
    """Run a bench's post step on a folder that holds text as its waveform file, or none for text None."""
    if text is not None:
        (folder / data_name).write_text(text)
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}
    return subprocess.run([sys.executable, "-m", module], env=environment, capture_output=True, text=True,
                          cwd=Path(__file__).resolve().parents[1])
