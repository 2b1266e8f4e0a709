"""Test arrangements of built cells: each cell between taps, the abutment array, a tap-pitch row."""
from pathlib import Path

import klayout.db as db

BOUNDARY = (189, 4)


def width(cell: db.Cell) -> int:
    """Cell width from its prBoundary (NWell sticks out of the bbox)."""
    li = cell.layout().find_layer(*BOUNDARY)
    return cell.bbox_per_layer(li).width() if li is not None else 0


def tie_inset(cell: db.Cell) -> float:
    """Largest distance (um) from the cell's left or right edge to its Activ (the tap's ties)."""
    ly = cell.layout()
    w = width(cell)
    act = db.Region(cell.begin_shapes_rec(ly.find_layer(1, 0)))
    return max(max(p.bbox().left, w - p.bbox().right) for p in act.each()) * ly.dbu


def _row(top: db.Cell, cells: list, y: int, mirror: bool = False) -> int:
    """Place cells left to right abutting by prBoundary; a mirrored row is flipped about y."""
    x = 0
    ly = top.layout()
    for c in cells:
        w = c.bbox_per_layer(ly.find_layer(*BOUNDARY)).width()
        t = db.Trans(db.Trans.M0, x, y) if mirror else db.Trans(x, y)
        top.insert(db.CellInstArray(c.cell_index(), t))
        x += w
    return x


def row_of(n: str, tap: str, probes: dict = None) -> list:
    """Cell names of the row that holds n: tap | n | tap, or tap | probe | n | probe | tap."""
    p = (probes or {}).get(n)
    return [tap, p, n, p, tap] if p else [tap, n, tap]


def between_taps(ly: db.Layout, names: list, tap: str, probes: dict = None) -> list:
    """One top cell a cell: its row_of()."""
    tops = []
    for n in names:
        top = ly.create_cell(f"row_{n}")
        _row(top, [ly.cell(c) for c in row_of(n, tap, probes)], 0)
        tops.append(top.name)
    return tops


def abutment(ly: db.Layout, names: list, tap: str, height: float) -> str:
    """Every cell beside every cell left and right, and a flipped second row sharing the VDD rail
    (as the kit's check_abutment.py arranges its cells), each row closed by tap cells."""
    h = int(round(height / ly.dbu))
    top = ly.create_cell("abutment")
    x0 = 0
    for tst in names:
        y = 0
        xmax = 0
        for nxt in names:
            a, b = ly.cell(nxt), ly.cell(tst)
            row = [ly.cell(tap), a, b, a, ly.cell(tap)]
            sub = ly.create_cell(f"abut_{tst}_{nxt}")
            _row(sub, row, 0)
            xmax = max(xmax, _row(sub, row, 2 * h, mirror=True))
            top.insert(db.CellInstArray(sub.cell_index(), db.Trans(x0, y)))
            y += 2 * h
        x0 += xmax
    return top.name


def tap_row(ly: db.Layout, names: list, tap: str, gap_sites: int, site: float) -> str:
    """tap | the widest tapless cells filling exactly gap_sites | tap, and its flipped twin above."""
    sw = int(round(site / ly.dbu))
    by_w = sorted(names, key=lambda n: -width(ly.cell(n)))
    fill, left = [], gap_sites * sw
    for n in by_w:
        w = width(ly.cell(n))
        while w <= left:
            fill.append(ly.cell(n))
            left -= w
    if left:
        raise ValueError(f"cannot fill a {gap_sites}-site gap with {names}")
    top = ly.create_cell(f"taprow_{gap_sites}")
    row = [ly.cell(tap)] + fill + [ly.cell(tap)]
    h = ly.cell(tap).bbox_per_layer(ly.find_layer(*BOUNDARY)).height()
    _row(top, row, 0)
    _row(top, row, 2 * h, mirror=True)
    return top.name


def write(ly: db.Layout, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path
