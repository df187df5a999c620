"""Checks a resistor row in GDS against its placement: the end dummies and the guard ring.

The cell is read flattened with klayout, and the row is its res_high_po strips, each a poly
strip under both resistor markers with a contacted head at each end. A strip is a dummy when
the met1 over the contacts of both its heads is the guard ring's own met1 polygon, and the
dummies are counted inwards from each end of the row. The guard ring passes when tap and met1
each merge into one polygon whose holes hold every strip body.
"""

from dataclasses import dataclass
from pathlib import Path

# klayout is imported where it is used, because every jeslad command, even one that fails at
# its first option, loads this module

from .mismatch import read_toml
from .order import DUMMY, END_DUMMIES


class LayoutError(Exception):
    """A layout or placement that cannot be checked, or a check that fails; the message
    says what was found."""


# GDS layers that Magic writes for sky130A, from the cifoutput section of its tech file
POLY = (66, 20)
POLYRES = (66, 13)
RPM = (86, 20)
LICON = (66, 44)
TAP = (65, 44)
MET1 = (68, 20)
NAMES = {POLY: "poly", POLYRES: "poly resistor marker", RPM: "rpm", LICON: "licon", TAP: "tap",
         MET1: "met1"}

# the first record of every GDS stream
GDS_HEADER = b"\x00\x06\x00\x02"

ABSENT, NONE, OPEN, CLOSED = "absent", "nothing around the row", "open", "closed"


@dataclass
class Row:
    strips: int
    left: int
    right: int


@dataclass
class Result:
    gds: Path
    cell: str
    found: Row
    placement: Path
    expected: Row


def label(layer):
    return f"{NAMES[layer]} ({layer[0]}/{layer[1]})"


def plural(count, word, words=None):
    return f"{count} {word if count == 1 else words or word + 's'}"


def leading(names):
    count = 0
    for name in names:
        if name != DUMMY:
            break
        count += 1
    return count


def read_row(path):
    """The placement's row: its strip count and the dummies that it puts at each end."""
    data = read_toml(path, "placement", LayoutError, "; jeslad order --place writes one")
    row = data.get("row")
    strips = row.get("strips") if isinstance(row, dict) else None
    if not (isinstance(strips, list) and strips and all(isinstance(s, str) for s in strips)):
        raise LayoutError(f"the placement {path} has no [row] strips, a list of strip names")
    left, right = leading(strips), leading(reversed(strips))
    if left == len(strips):
        raise LayoutError(f"the placement {path} has only dummies in its row")
    if min(left, right) < END_DUMMIES:
        raise LayoutError(f"the placement {path} has {left} dummies at the left end and {right} "
                          f"at the right, fewer than the {END_DUMMIES} that every row needs")
    return Row(len(strips), left, right)


def read_cell(path, name=None):
    """The layout of a GDS file and the cell to check in it."""
    import klayout.db as db
    path = Path(path)
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"cannot read the GDS {path}: {error.strerror}")
    if not head:
        raise LayoutError(f"the GDS {path} is empty")
    if head != GDS_HEADER:
        raise LayoutError(f"the file {path} is not GDS: it does not open with a GDS header")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).removesuffix(" in Layout.read")
        raise LayoutError(f"the GDS {path} is garbled: {reason}")

    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"the GDS {path} has no cell {name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"the GDS {path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise LayoutError(f"the GDS {path} has {len(tops)} top cells ({names}); "
                              f"name one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise LayoutError(f"the cell {cell.name} of {path} is empty")
    return layout, cell


def shapes(layout, cell, layer):
    """Every shape of a layer in the cell and below it, merged; empty if the layer is absent."""
    import klayout.db as db
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def ring_state(region, bodies):
    """Whether one polygon of a layer holds every body in its holes, or only runs around them."""
    import klayout.db as db
    around = None
    for polygon in region.each():
        loop = db.Region(polygon)
        if polygon.holes():
            holes = db.Region()
            for hole in range(polygon.holes()):
                holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
            # bodies may run a little under the ring's own met1 where a dummy's pads join it
            if (bodies - loop - holes).is_empty() and bodies.not_overlapping(holes).is_empty():
                return CLOSED, loop
        if around is None and bodies.bbox().inside(polygon.bbox()):
            around = loop
    return (OPEN, around) if around is not None else (NONE, None)


def guard_ring(layout, cell, bodies, where):
    """The met1 polygon of the guard ring, once tap and met1 are both closed around the row."""
    states = {}
    for layer in (TAP, MET1):
        region = shapes(layout, cell, layer)
        states[layer] = (ABSENT, None) if region.is_empty() else ring_state(region, bodies)
    found = ", ".join(f"{label(layer)} {state}" for layer, (state, _) in states.items())

    if all(state in (ABSENT, NONE) for state, _ in states.values()):
        raise LayoutError(f"{where} has no guard ring around its row: {found}")
    for layer, (state, _) in states.items():
        if state == ABSENT:
            raise LayoutError(f"{where} has no {label(layer)} at all, so no guard ring on it")
    for layer, (state, _) in states.items():
        if state == NONE:
            raise LayoutError(f"{where} has no guard ring on {label(layer)} around its row: "
                              f"{found}")
    for layer, (state, _) in states.items():
        if state == OPEN:
            raise LayoutError(f"the guard ring of {where} has a gap on {label(layer)}: it runs "
                              f"around the row but does not close ({found})")
    return states[MET1][1]


def check(gds, placement, name=None):
    import klayout.db as db
    expected = read_row(placement)
    layout, cell = read_cell(gds, name)
    where = f"the cell {cell.name} of {gds}"

    # strips and their bodies
    poly = shapes(layout, cell, POLY)
    marked = shapes(layout, cell, POLYRES) & shapes(layout, cell, RPM)
    row = poly.interacting(marked)
    if row.is_empty():
        raise LayoutError(f"{where} has no resistor row: no res_high_po strip, which is "
                          f"{label(POLY)} under {label(POLYRES)} and {label(RPM)}")
    bodies = row & marked

    ring = guard_ring(layout, cell, bodies, where)

    # dummies: both heads contacted under the ring's met1
    heads = row - marked
    tied = heads.overlapping(shapes(layout, cell, LICON) & ring)
    dummy = []
    for polygon in sorted(row.each(), key=lambda p: (p.bbox().center().x, p.bbox().center().y)):
        strip = db.Region(polygon)
        ends = heads.interacting(strip).count()
        dummy.append(ends == 2 and tied.interacting(strip).count() == ends)
    left = leading(DUMMY if d else "" for d in dummy)
    right = leading(DUMMY if d else "" for d in reversed(dummy))
    found = Row(len(dummy), left, right)

    missing = [f"{plural(count, 'dummy', 'dummies')} at the {end} end where the placement "
               f"has {want}"
               for end, count, want in (("left", left, expected.left),
                                        ("right", right, expected.right)) if count != want]
    if missing:
        raise LayoutError(f"{where} has {' and '.join(missing)} "
                          f"({plural(found.strips, 'strip')}, dummies tied to the met1 ring)")
    if found.strips != expected.strips:
        raise LayoutError(f"{where} has {plural(found.strips, 'strip')} in its row, the "
                          f"placement {placement} has {expected.strips}")
    return Result(Path(gds), cell.name, found, Path(placement), expected)


def report(result):
    found = result.found
    return "\n".join([
        f"{result.gds}, cell {result.cell}: {plural(found.strips, 'res_high_po strip')} in the row",
        f"dummies tied to the met1 ring: {found.left} at the left end, {found.right} at the right",
        f"guard ring closed on {label(TAP)} and on {label(MET1)}",
        f"matches the placement {result.placement}: {found.strips} strips, "
        f"{result.expected.left} and {result.expected.right} end dummies",
    ])
