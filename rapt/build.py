# Writing views to disk

import os
from pathlib import Path

import klayout.db as db

SPICE_HEADER = "* Written by python3 -m rapt.cli build from rapt/; change the source, not this file\n"
LEF_HEADER = "# Written by python3 -m rapt.cli build from rapt/; change the source, not this file\n"


def _temporary(path: Path) -> Path:
    return path.with_name(f".{path.stem}.part{path.suffix}")


def write_all(texts: dict[Path, str], layouts: dict[Path, db.Layout]) -> None:
    """Write every file to a temporary name first, then move them all into place."""
    written = []
    try:
        for path, text in texts.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            _temporary(path).write_text(text)
            written.append(path)
        for path, layout in layouts.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            layout.write(str(_temporary(path)))
            written.append(path)
    except BaseException:
        for path in written + list(layouts):
            _temporary(path).unlink(missing_ok=True)
        raise
    for path in written:
        os.replace(_temporary(path), path)


def build_views(primitive, out: Path) -> dict[str, Path]:
    """Write the SPICE, GDS and LEF of one primitive under out; nothing is written if a writer fails."""
    spice = primitive.subckt()
    layout = db.Layout()
    layout.dbu = 0.001
    primitive.draw(layout)
    lef = primitive.lef()
    paths = {
        "spice": out / "spice" / f"{primitive.name}.spice",
        "gds": out / "gds" / f"{primitive.name}.gds",
        "lef": out / "lef" / f"{primitive.name}.lef",
    }
    write_all({paths["spice"]: SPICE_HEADER + spice, paths["lef"]: LEF_HEADER + lef}, {paths["gds"]: layout})
    return paths
