# Shared test fixtures

import klayout.db as db
import pytest


def fresh_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


@pytest.fixture
def layout() -> db.Layout:
    return fresh_layout()


def shapes_of(layout: db.Layout, cell: db.Cell, number: int, datatype: int) -> db.Region:
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def gate_count(layout: db.Layout, cell: db.Cell) -> int:
    """Transistors in a drawing, counted as separate pieces of GatPoly over Activ."""
    gates = shapes_of(layout, cell, 1, 0) & shapes_of(layout, cell, 5, 0)
    return gates.merged().count()
