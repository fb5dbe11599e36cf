# LU.b distance from N+ Activ to a substrate tie

import math
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from rapt.rules.gds import CheckError, region

RULE = "LU.b"
LIMIT_NM = 20_000

# The farthest point is found to within this distance, the database unit
TOLERANCE_NM = 1.0

# Points times tie edges in one numpy step, to bound the memory of a large cell
CHUNK = 2_000_000


@dataclass(frozen=True)
class Farthest:
    """The point of one N+ area farthest from every substrate tie, all in nm."""

    distance: float
    x: float
    y: float
    tie_x: float | None = None
    tie_y: float | None = None

    @property
    def passed(self) -> bool:
        return self.distance <= LIMIT_NM

    def where(self) -> str:
        return f"({self.x / 1000:.3f}, {self.y / 1000:.3f}) um"

    def describe(self) -> str:
        if math.isinf(self.distance):
            return f"N+ Activ at {self.where()} has no substrate tie in the cell"
        return (f"N+ Activ at {self.where()} lies {self.distance / 1000:.3f} um from the nearest substrate "
                f"tie at ({self.tie_x / 1000:.3f}, {self.tie_y / 1000:.3f}) um, past {LIMIT_NM / 1000:g} um")


def n_plus_and_ties(layout: db.Layout, cell: db.Cell) -> tuple[db.Region, db.Region]:
    """N+ Activ outside every N-well, and the substrate ties: p+ Activ outside every N-well
    that holds a contact covered by Metal1."""
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    n_plus = (activ - psd - nwell).merged()
    p_plus = ((activ & psd) - nwell).merged()
    landed = region(layout, cell, "Cont") & region(layout, cell, "Metal1")
    return n_plus, p_plus.interacting(landed)


def nearest(points: np.ndarray, edges: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Distance from each point to the nearest of the edges, and the nearest point on it."""
    distances = np.empty(len(points))
    feet = np.empty((len(points), 2))
    start, step = 0, max(1, CHUNK // len(edges))
    ax, ay, bx, by = (edges[:, k] for k in range(4))
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    while start < len(points):
        px = points[start:start + step, 0:1]
        py = points[start:start + step, 1:2]
        t = np.clip(((px - ax) * dx + (py - ay) * dy) / length2, 0.0, 1.0)
        fx, fy = ax + t * dx, ay + t * dy
        squared = (px - fx) ** 2 + (py - fy) ** 2
        k = np.argmin(squared, axis=1)
        rows = np.arange(len(k))
        distances[start:start + step] = np.sqrt(squared[rows, k])
        feet[start:start + step, 0] = fx[rows, k]
        feet[start:start + step, 1] = fy[rows, k]
        start += step
    return distances, feet


def _split(boxes: np.ndarray) -> np.ndarray:
    """Halve each box across every side longer than half of its longest side."""
    x0, y0, x1, y1 = boxes.T
    width, height = x1 - x0, y1 - y0
    longest = np.maximum(width, height)
    split_x = width > longest / 2
    split_y = height > longest / 2
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
    pieces = []
    for left in (True, False):
        for low in (True, False):
            # A side that is not split gives one piece, not two
            keep = (left | split_x) & (low | split_y)
            piece = np.stack([np.where(split_x & ~left, xm, x0), np.where(split_y & ~low, ym, y0),
                              np.where(split_x & left, xm, x1), np.where(split_y & low, ym, y1)], axis=1)
            pieces.append(piece[keep])
    return np.concatenate(pieces)


def farthest(boxes: np.ndarray, edges: np.ndarray) -> Farthest:
    """The point of a union of boxes farthest from the edges, by branch and bound.

    The distance to the edges changes by no more than the distance moved, so no point of a box
    lies farther than its centre's distance plus half its diagonal. Boxes that can't beat the
    best point found are dropped, and the rest are split until the bound is within tolerance.
    """
    x0, y0, x1, y1 = boxes.T
    corners = np.concatenate([np.stack([x, y], axis=1) for x in (x0, x1) for y in (y0, y1)])
    distances, feet = nearest(corners, edges)
    k = int(np.argmax(distances))
    best = Farthest(float(distances[k]), *corners[k], *feet[k])

    live = boxes
    while len(live):
        centres = np.stack([(live[:, 0] + live[:, 2]) / 2, (live[:, 1] + live[:, 3]) / 2], axis=1)
        distances, feet = nearest(centres, edges)
        k = int(np.argmax(distances))
        if distances[k] > best.distance:
            best = Farthest(float(distances[k]), *centres[k], *feet[k])
        half = np.hypot(live[:, 2] - live[:, 0], live[:, 3] - live[:, 1]) / 2
        live = live[distances + half > best.distance + TOLERANCE_NM]
        if len(live):
            live = _split(live)
    return best


def _boxes(polygon: db.Polygon) -> np.ndarray:
    rows = []
    for piece in polygon.decompose_trapezoids():
        if not piece.is_box():
            box = piece.bbox()
            raise CheckError(f"{RULE}: N+ Activ near ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) um "
                             f"has an edge off the axes, which this check can't judge")
        box = piece.bbox()
        rows.append((box.left, box.bottom, box.right, box.top))
    return np.array(rows, dtype=float)


def _edges(ties: db.Region) -> np.ndarray:
    return np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in ties.edges().each()], dtype=float)


def check_cell(layout: db.Layout, cell: db.Cell) -> list[Farthest] | None:
    """The farthest point of each N+ area from the substrate ties, worst first; None where the
    cell has no N+ Activ outside an N-well, so there is nothing to judge."""
    n_plus, ties = n_plus_and_ties(layout, cell)
    if n_plus.is_empty():
        return None
    edges = _edges(ties)
    results = []
    for polygon in n_plus.each():
        boxes = _boxes(polygon)
        if not len(edges):
            results.append(Farthest(math.inf, boxes[0, 0], boxes[0, 1]))
        else:
            results.append(farthest(boxes, edges))
    return sorted(results, key=lambda r: -r.distance)


def report(layout: db.Layout, cell: db.Cell) -> tuple[list[str], list[str]]:
    """Lines to print for one cell, and the violations among them."""
    results = check_cell(layout, cell)
    if results is None:
        return [f"{RULE} no N+ Activ outside an N-well, nothing to judge"], []
    violations = [f"{RULE} violation: {r.describe()}" for r in results if not r.passed]
    worst = results[0]
    if worst.passed:
        summary = (f"{RULE} farthest N+ Activ from a substrate tie {worst.distance / 1000:.3f} um at "
                   f"{worst.where()}, within {LIMIT_NM / 1000:g} um")
        return [summary], []
    return violations, violations
