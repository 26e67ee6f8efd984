import math
import os
import sys
from pathlib import Path


def run_folder():
    """The folder of the run that the post script measures."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run this as a bench's post script")
    return Path(folder)


def report(name, value):
    """Print one figure as the sign-off tool reads it."""
    if not math.isfinite(value):
        raise SystemExit(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()
