# Loading the kit's PCells

import os
import subprocess
import sys
from pathlib import Path

from rapt.kit import load_pcells, pdk_root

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


def test_library_holds_the_devices():
    names = load_pcells().layout().pcell_names()
    assert {"nmos", "pmos", "cmim", "ptap1", "ntap1"} <= set(names)


def test_load_leaves_files_of_the_kit_names_alone(tmp_path: Path):
    print("a child loads SG13_dev with TMPDIR holding files of every name the kit's library writes")
    library = pdk_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/ihp"
    modules = sorted(path.stem for path in library.glob("*_code.py") if "#ifdef" in path.read_text())
    assert modules, "the kit's library has no preprocessed PCell module"
    decoys = {tmp_path / f"{module}_pre.py": f"# another process's {module}\n" for module in modules}
    for path, text in decoys.items():
        path.write_text(text)

    # Load in a child, whose system temp folder is tmp_path
    child = subprocess.run([sys.executable, "-c", CHILD], cwd=ROOT, input="g", capture_output=True, text=True,
                           env=dict(os.environ, TMPDIR=str(tmp_path)), timeout=300)
    assert child.returncode == 0 and "nmos" in child.stdout.split(), child.stderr
    assert sorted(tmp_path.iterdir()) == sorted(decoys)
    assert all(path.read_text() == text for path, text in decoys.items())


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
