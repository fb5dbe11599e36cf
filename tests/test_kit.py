# Loading the kit's PCells

import subprocess
import sys
import tempfile
from pathlib import Path

from rapt.kit import load_pcells

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = 8
ROUNDS = 3

# Each child waits for one byte on stdin, so that all of them import the kit together
CHILD = """
import sys
import klayout.db
from rapt.kit import load_pcells
sys.stdin.read(1)
library = load_pcells()
print(" ".join(sorted(library.layout().pcell_names())))
"""


def test_library_holds_the_devices_and_leaves_temp_alone():
    before = tempfile.gettempdir()
    names = load_pcells().layout().pcell_names()
    assert {"nmos", "pmos", "cmim", "ptap1", "ntap1"} <= set(names)
    assert tempfile.gettempdir() == before
    assert not list(Path(before).glob("*_code_pre.py"))


def test_concurrent_processes_all_load():
    for round in range(1, ROUNDS + 1):
        print(f"round {round}: {PROCESSES} processes load SG13_dev at once")
        children = [subprocess.Popen([sys.executable, "-c", CHILD], cwd=ROOT, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
                    for _ in range(PROCESSES)]
        for child in children:
            child.stdin.write("g")
            child.stdin.flush()
        failures = []
        for child in children:
            out, err = child.communicate(timeout=300)
            if child.returncode != 0 or "nmos" not in out.split():
                failures.append(f"exit {child.returncode}: {err.strip().splitlines()[-1:] or out.strip()}")
        assert not failures, f"round {round}: " + "; ".join(failures)
