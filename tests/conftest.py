import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

EVENT_DIR = ROOT / "model" / "event"
PROBE_SOURCES = ["probe.cpp", "loop.cpp", "blocks.cpp", "case_file.cpp"]


# Block model probe, built once for the session
@pytest.fixture(scope="session")
def probe(tmp_path_factory):
    compiler = shutil.which("g++")
    if compiler is None:
        pytest.fail("g++ is needed to build the block model probe")
    binary = tmp_path_factory.mktemp("probe") / "eurilo_probe"
    print(f"building {binary.name}")
    subprocess.run([compiler, "-O2", "-std=c++17", "-o", str(binary)]
                   + [str(EVENT_DIR / name) for name in PROBE_SOURCES], check=True)
    return binary
