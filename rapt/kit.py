# IHP SG13G2 kit facts

import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
CMIM = "cap_cmim"

# Device limits of the SG13_dev PCells (their Wmin and Lmin), in nm
MIN_WIDTH_NM = 150
MIN_LENGTH_NM = 130
GRID_NM = 10

# Widest finger and longest channel in the lv MOS model card's valid range (W 0.15 to 10 um,
# L 0.13 to 10 um). Past 10 um the model's current per um of width drifts (the PMOS gives 5 times
# less per um at 40 um than at 10 um), so a wider device is drawn as fingers.
MAX_WIDTH_NM = 10000
MAX_LENGTH_NM = 10000


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"kit {KIT} not found under PDK_ROOT={root}")
    return path


def load_pcells():
    """Register the kit's SG13_dev library with klayout.db and return it."""
    import klayout.db as db

    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    base = pdk_root() / "libs.tech" / "klayout" / "python"
    for folder in (base / "pycell4klayout-api" / "source" / "python", base):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # Import in a private temp folder. The kit's library writes each preprocessed PCell module
    # to a fixed name in the system temp folder and deletes it after the import, so two processes
    # loading at once would remove each other's files.
    private = tempfile.mkdtemp(prefix="rapt-pcells-")
    saved = tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the kit's SG13_dev PCell library did not load")
    return library
