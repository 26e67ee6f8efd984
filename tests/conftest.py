import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

GENERATED = ("clock_bus.vcd", "clock_bus_ps.vcd", "clock_bus.txt")


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """tests/cases with the waveform files that its decks write, made afresh by ngspice for each session."""
    folder = tmp_path_factory.mktemp("cases")
    for path in (ROOT / "tests" / "cases").iterdir():
        shutil.copy(path, folder / path.name)
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH, and the waveform cases need it")
    done = subprocess.run(["ngspice", "-b", "clock_bus.spice"], cwd=folder, capture_output=True, text=True, timeout=120)
    missing = [name for name in GENERATED if not (folder / name).is_file()]
    if done.returncode != 0 or missing:
        raise RuntimeError(f"ngspice did not write {missing or 'its cases'}: {done.stdout[-500:]}{done.stderr[-500:]}")
    return folder
