import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LAYERS
# GDS layer and datatype as the kit's KLayout layer properties and DRC deck define them
ACTIV = ("Activ", 1, 0)
CONT = ("Cont", 6, 0)
NSD_BLOCK = ("nSD:block", 7, 21)
PSD = ("pSD", 14, 0)
IND = ("IND", 27, 0)
NWELL = ("NWell", 31, 0)
PWELL_BLOCK = ("PWell:block", 46, 21)
DIGISUB = ("DigiSub", 60, 0)
METAL1 = ("Metal1", 8, 0)
METAL2 = ("Metal2", 10, 0)
METAL3 = ("Metal3", 30, 0)
METAL4 = ("Metal4", 50, 0)
METAL5 = ("Metal5", 67, 0)
TOPMETAL2 = ("TopMetal2", 134, 0)

# LATCH-UP RULE
# LU.b (7.2 Latch-up): any portion of N+Activ in PWell lies within 20 um of a pSD-PWell tie
LATCHUP_REACH = 20.0  # drc_rules LU_b
CIRCLE_VERTICES = 128


# WIDE-LINE SPACE RULES
@dataclass(frozen=True)
class WideSpaceRule:
    name: str
    layer: tuple
    width: float  # a line wider than this
    run: float  # over a parallel run longer than this
    space: float
    excluded: tuple = None


# Values are the drc_rules of the kit's KLayout DRC deck (M1_e, M1_e_w, M1_e_cr, Mn_e and so on),
# and names are those its M1.*, Mn.* (M2 to M5) and TM2.* checks write.
WIDE_SPACE_RULES = [
    WideSpaceRule("M1.e", METAL1, 0.3, 1.0, 0.22),
    WideSpaceRule("M1.f", METAL1, 10.0, 10.0, 0.6),
]
for number, metal in enumerate([METAL2, METAL3, METAL4, METAL5], start=2):
    WIDE_SPACE_RULES += [
        WideSpaceRule(f"M{number}.e", metal, 0.39, 1.0, 0.24),
        WideSpaceRule(f"M{number}.f", metal, 10.0, 10.0, 0.6),
    ]
# The kit's deck runs TM2.bR only among its recommended rules and leaves out TopMetal2 under IND
# as the wide line. We run it always and keep the IND exclusion.
WIDE_SPACE_RULES.append(WideSpaceRule("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0, excluded=IND))

MEASURED_LAYERS = [ACTIV, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2]


class LayoutError(RuntimeError):
    pass


@dataclass
class Result:
    name: str
    violations: list
    note: str = ""
    error: str = ""


def layer_text(layer):
    name, number, datatype = layer
    return f"{name} ({number}/{datatype})"


# READING
def open_cell(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} can't be read: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise LayoutError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


class Layers:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.cache = {}

    def __getitem__(self, layer):
        if layer not in self.cache:
            _, number, datatype = layer
            index = self.layout.find_layer(number, datatype)
            region = db.Region()
            if index is not None and index >= 0:
                region = db.Region(self.cell.begin_shapes_rec(index))
                region.merge()
            self.cache[layer] = region
        return self.cache[layer]

    def units(self, microns):
        return int(round(microns / self.dbu))

    def box_text(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f})-"
                f"({box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um")


# LATCH-UP
def disk(radius):
    # Vertices are truncated towards the centre, so the polygon lies inside the circle and a
    # reach is never overstated. Between vertices it falls short by about 6 nm at 20 um.
    points = []
    for k in range(CIRCLE_VERTICES):
        angle = 2 * math.pi * k / CIRCLE_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def check_latchup(layers):
    # PWell as the deck derives it: not NWell, not PWell:block, not the 1 nm DigiSub border
    digisub = layers[DIGISUB]
    digisub_gap = digisub - digisub.sized(-max(1, layers.units(0.001)))
    blocked = layers[NWELL] + layers[PWELL_BLOCK] + digisub_gap

    # N+ and P+ Activ as the deck derives them
    nplus = (layers[ACTIV] - (layers[PSD] + layers[NSD_BLOCK])) - blocked
    pplus = (layers[ACTIV] & layers[PSD]) - blocked

    # The deck's ptap is any P+ Activ in PWell. We count it as a tie only where a Cont lands on
    # it, because an uncontacted P+ island ties nothing.
    ties = pplus.overlapping(layers[CONT])

    if nplus.is_empty():
        return Result("LU.b", [], note="no N+ Activ outside NWell, nothing to check")

    missing = [layer_text(layer) for layer in (PSD, CONT) if layers[layer].is_empty()]
    error = ""
    if missing:
        error = (f"LU.b: the cell has N+ Activ outside NWell but no {' or '.join(missing)}, "
                 "so no substrate tie can be found")

    # Portions beyond the reach
    # The deck flags only N+ shapes that touch no sized tie at all, which passes a long N+ area
    # whose far end is out of reach. We flag every portion beyond 20 um, as LU.b reads.
    reach = ties.minkowski_sum(disk(layers.units(LATCHUP_REACH))).merged()
    beyond = (nplus - reach).merged()
    violations = [f"N+ Activ beyond {LATCHUP_REACH:g} um of a substrate tie: "
                  f"{layers.box_text(polygon.bbox())}"
                  for polygon in sorted(beyond.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))]
    return Result("LU.b", violations, error=error)


# WIDE-LINE SPACE
def check_wide_space(layers, rule):
    metal = layers[rule.layer]
    source = metal - layers[rule.excluded] if rule.excluded else metal
    half = layers.units(rule.width / 2)
    wide = source.sized(-half).sized(half)
    metal_name = rule.layer[0]
    if wide.is_empty():
        return Result(rule.name, [],
                      note=f"no {metal_name} line wider than {rule.width:g} um, nothing to check")

    # Projection limit as the deck sets it: a run of at least the rule's run plus 1 nm
    # The check runs unshielded and each pair's run is then cut where metal stands in its gap.
    # With shielding, as the deck runs it, the edge of a wide line shields itself, so two wide
    # lines too close to each other are never flagged.
    min_run = layers.units(rule.run + 0.001)
    pairs = metal.separation_check(
        wide, layers.units(rule.space),
        metrics=db.Region.Euclidian,
        min_projection=min_run,
        shielded=False,
    )

    found = []
    for pair in pairs.each():
        for start, end, piece in clear_runs(pair, metal):
            if end - start >= min_run:
                found.append((pair, end - start, piece))

    # One marker a place
    # A pair of wide lines is found from each side, so markers that overlap are merged.
    markers = db.Region([piece for _, _, piece in found]).merged()
    violations = []
    for marker in sorted(markers.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        box = marker.bbox()
        inside = [(pair, run) for pair, run, piece in found if piece.bbox().inside(box)]
        space = min(pair.distance() for pair, _ in inside) * layers.dbu
        run = max(run for _, run in inside) * layers.dbu
        violations.append(f"{metal_name} space {space:.3f} um < {rule.space:g} um "
                          f"over a run of {run:.3f} um: {layers.box_text(box)}")
    return Result(rule.name, violations)


def clear_runs(pair, metal):
    edge = pair.first
    length = edge.length()
    if length == 0:
        return []
    along = db.DVector(edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y) / length
    across = db.DVector(-along.y, along.x)

    def span(points):
        values = [point.x * along.x + point.y * along.y for point in points]
        return min(values), max(values)

    # Parallel run: where both edges face each other
    first = span([pair.first.p1, pair.first.p2])
    second = span([pair.second.p1, pair.second.p2])
    low, high = max(first[0], second[0]), min(first[1], second[1])

    # Runs clear of metal in the gap
    gap = db.Region(pair.polygon(0))
    blocked = sorted(span(list(polygon.each_point_hull())) for polygon in (gap & metal).each())
    runs = []
    start = low
    for block_start, block_end in blocked:
        if block_start > start:
            runs.append((start, min(block_start, high)))
        start = max(start, block_end)
    if start < high:
        runs.append((start, high))

    # Piece of the gap over each clear run
    centre = db.DPoint(pair.bbox().center().x, pair.bbox().center().y)
    offset = centre.x * along.x + centre.y * along.y
    reach = pair.bbox().width() + pair.bbox().height() + 1
    pieces = []
    for run_start, run_end in runs:
        if run_end <= run_start:
            continue
        strip = db.DPolygon([centre + along * (run_start - offset) - across * reach,
                             centre + along * (run_end - offset) - across * reach,
                             centre + along * (run_end - offset) + across * reach,
                             centre + along * (run_start - offset) + across * reach])
        for piece in (gap & db.Region(db.Polygon(strip))).each():
            pieces.append((round(run_start), round(run_end), piece))
    return pieces


# REPORT
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-line space rules of IHP SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = open_cell(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    layers = Layers(layout, cell)

    if all(layers[layer].is_empty() for layer in MEASURED_LAYERS):
        names = ", ".join(layer_text(layer) for layer in MEASURED_LAYERS)
        print(f"error: cell {cell.name} has no shapes on any of {names}; "
              "it is not an SG13G2 layout the rules can measure", file=sys.stderr)
        return 2

    print(f"cell {cell.name} of {arguments.gds}")
    results = [check_latchup(layers)] + [check_wide_space(layers, rule) for rule in WIDE_SPACE_RULES]
    for result in results:
        count = len(result.violations)
        line = f"rule {result.name}: {count} violation{'' if count == 1 else 's'}"
        if result.note:
            line += f" ({result.note})"
        print(line)
        for violation in result.violations:
            print(f"  {violation}")

    errors = [result.error for result in results if result.error]
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    if errors:
        return 2
    return 1 if any(result.violations for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
