"""Single-stage cell assembly"""

from dataclasses import dataclass, replace

from wimcells import codes
from wimcells.fingers import groups as read_groups
from wimcells.geometry import Label, Layout, Rect, magic_tcl
from wimcells.network import at_code as network_at_code
from wimcells.network import check_series_parallel, non_merged, place
from wimcells.primitives.deep_nwell import draw_deep_nwell
from wimcells.primitives.finger_row import draw_row
from wimcells.primitives.tap_ring import RING_WIDTH, draw_tap_ring
from wimcells.rules import rule
from wimcells.xschem import schematic

STYLES = ("merged", "non-merged")

# Clearances of the assembly, in nanometres
ROW_TO_RING = 250        # li and metal 1 of a row to the inner edge of its tap ring
TAP_TO_WELL = 200        # p+ tap ring to n-well, over difftap.11
WELL_TO_ROW = 200        # n-well edge to the outermost shape of the pfet row
REGION_MARGIN = 300      # rows and rings to the inner edge of the n-well ring
GUARD_GAP = 300          # n-well ring to the guard ring, over difftap.11
COLUMN_WIDTH = 260       # metal 2 column, via.1a plus 2 x m2.4
COLUMN_PITCH = 400
COLUMN_START = 300
TIE_PAD = (320, 260)     # metal 1 pad of a ring tie, holding mcon and via 1
LATCHUP_REACH = 14000    # tap contact to diffusion, under the 14.9 um that Magic grows for LU.2.1 and LU.3


@dataclass
class Cell:
    """What a single-stage cell is made of."""

    name: str
    title: str
    ports: list
    groups: dict
    counts: str
    supply: str = "VDD"
    ground: str = "VSS"
    probes: tuple = ()


@dataclass
class Drawn:
    """A cell's layout, its Magic script, its schematic and its devices."""

    name: str
    layout: Layout
    tcl: str
    schematic: str
    fingers: list
    ports: list


def cell_name(base, style, code=None):
    """Return a cell's name: its base, the style where it is not merged, and the code where one is given."""
    name = base if style == "merged" else f"{base}_{style.replace('-', '')}"
    return name if code is None else f"{name}_code{code}"


def _tracks(islands, gate_nets, ports):
    """Return the diffusion and gate nets of a row that need metal tracks."""
    columns = {}
    for island in islands:
        for net in island.nets:
            columns[net] = columns.get(net, 0) + 1
    port_names = [p for p, _ in ports]
    diffusion = [n for n in port_names if n in columns]
    diffusion += sorted(n for n, count in columns.items() if n not in port_names and count > 1)
    gates = [n for n in port_names if n in gate_nets] + sorted(n for n in gate_nets if n not in port_names)
    return diffusion, gates


def _column_nets(ports, track_sets):
    """Return the nets that a metal 2 column joins across rows and sides."""
    counts = {}
    for tracks in track_sets:
        for net in tracks:
            counts[net] = counts.get(net, 0) + 1
    port_names = [p for p, _ in ports]
    return port_names + sorted(n for n, c in counts.items() if c > 1 and n not in port_names)


def _via(layout, x, y):
    """Drop via 1 with its metal 1 and metal 2 cover at (x, y)."""
    half = rule("via.1a.magic") // 2
    layout.add("via1", x - half, y - half, x + half, y + half)


def _tie(layout, x, y):
    """Tie a ring's li up to metal 2 at (x, y)."""
    half = rule("ct.1") // 2
    width, height = TIE_PAD
    layout.add("mcon", x - half, y - half, x + half, y + half)
    layout.add("metal1", x - width // 2, y - height // 2, x + width // 2, y + height // 2)
    _via(layout, x, y)


def _subtract(rect, cut):
    """Return the parts of rect (x1, y1, x2, y2) that lie outside cut."""
    x1, y1, x2, y2 = rect
    cx1, cy1, cx2, cy2 = cut
    if cx1 >= x2 or cx2 <= x1 or cy1 >= y2 or cy2 <= y1:
        return [rect]
    parts = []
    if cy1 > y1:
        parts.append((x1, y1, x2, cy1))
    if cy2 < y2:
        parts.append((x1, cy2, x2, y2))
    top, bottom = min(y2, cy2), max(y1, cy1)
    if cx1 > x1:
        parts.append((x1, bottom, cx1, top))
    if cx2 < x2:
        parts.append((cx2, bottom, x2, top))
    return parts


def _latchup_gaps(layout, diffusion, taps, reach=LATCHUP_REACH):
    """Return the parts of a diffusion layer that no tap contact reaches."""
    gaps = [(r.x1, r.y1, r.x2, r.y2) for r in layout.rects if r.layer == diffusion]
    if not gaps:
        raise ValueError(f"no {diffusion} shapes to check for tap reach")
    for tap in taps:
        cut = (tap.x1 - reach, tap.y1 - reach, tap.x2 + reach, tap.y2 + reach)
        gaps = [part for gap in gaps for part in _subtract(gap, cut)]
    return gaps


def _enclose(cell, drawn, bar):
    """Place both rows in their rings and return the layout and the rings.

    With `bar`, an n+ tap bar at the supply runs across the n-well between
    the p-well tap ring and the pfet row, from one side of the n-well ring
    to the other.
    """
    layout = Layout()

    # Enclose the nfet row in its p-well tap ring at the supply
    nfet = drawn["nfet"]
    nx1, ny1, nx2, ny2 = nfet.bbox()
    layout.merge(nfet)
    ring_inner = (nx1 - ROW_TO_RING, ny1 - ROW_TO_RING, nx2 + ROW_TO_RING, ny2 + ROW_TO_RING)
    ptap = draw_tap_ring(cell.supply, "p", *ring_inner)
    layout.merge(ptap)
    ptap_outer = (ring_inner[0] - RING_WIDTH, ring_inner[1] - RING_WIDTH,
                  ring_inner[2] + RING_WIDTH, ring_inner[3] + RING_WIDTH)

    # Flip the pfet row above it, gates facing down
    well_bottom = ptap_outer[3] + TAP_TO_WELL
    pfet = drawn["pfet"]
    px1, py1, px2, py2 = pfet.bbox()
    row_bottom = well_bottom + WELL_TO_ROW
    if bar:
        row_bottom = well_bottom + rule("difftap.10") + RING_WIDTH + ROW_TO_RING
    shift = row_bottom + py2
    layout.merge(pfet, 0, shift, flip_y=True)
    pfet_top = shift - py1

    # Put both rows under one deep n-well
    region = (min(ptap_outer[0], px1) - REGION_MARGIN, ptap_outer[1] - REGION_MARGIN,
              max(ptap_outer[2], px2) + REGION_MARGIN, pfet_top + REGION_MARGIN)
    layout.add("nwell", region[0], well_bottom, region[2], region[3])
    well = draw_deep_nwell(cell.supply, *region, tap_width=RING_WIDTH)
    layout.merge(well)
    wx1, wy1, wx2, wy2 = well.bbox(["nwell"])

    # Guard the block with substrate taps at ground
    guard = draw_tap_ring(cell.ground, "p", wx1 - GUARD_GAP, wy1 - GUARD_GAP, wx2 + GUARD_GAP, wy2 + GUARD_GAP)
    layout.merge(guard)

    # Keep the n-well ring's contacts that reach into the pfet n-well
    # Magic grows a tap's reach only inside n-well, so a contact under the
    # p-well side of the ring reaches the pfet row only by way of the sides.
    rings = {"ptap": ptap, "well": well, "guard": guard}
    ntaps = [Rect(r.layer, r.x1, max(r.y1, well_bottom), r.x2, r.y2) for r in well.rects
             if r.layer == "nsubdiffcont" and r.y2 > well_bottom]

    # Run the tap bar across the n-well, over both sides of its tap ring
    if bar:
        sides = [r for r in well.rects if r.layer == "nsubdiff" and r.height > r.width]
        left, right = min(r.x1 for r in sides), max(r.x2 for r in sides)
        bottom = well_bottom + rule("difftap.10")
        top = bottom + RING_WIDTH
        half = rule("licon.1") // 2
        middle = (bottom + top) // 2
        inner_left, inner_right = region[0] - rule("difftap.10"), region[2] + rule("difftap.10")
        layout.add("nsubdiff", left, bottom, right, top)
        layout.add("li", left + RING_WIDTH // 2 - half, middle - half, right - RING_WIDTH // 2 + half, middle + half)
        contact = (inner_left + rule("licon.2"), middle - half, inner_right - rule("licon.2"), middle + half)
        layout.add("nsubdiffcont", *contact)
        ntaps.append(Rect("nsubdiffcont", *contact))
    rings["ntaps"] = ntaps
    rings["ptaps"] = [r for r in ptap.rects if r.layer == "psubdiffcont"]
    return layout, rings


def _code_rows(cell, groups, style, trim, code):
    """Return the rows of a cell at every code of a trim table, from one placement.

    Every row is placed once with no bypassed finger and every spare left
    out, and each code only rewires that placement, so that every code has
    the same diffusion and poly. Returns {code: {kind: islands}}.
    """
    reference = [replace(g, bypassed=0) for g in groups]
    numbers = codes.numbers(trim)
    if code not in numbers:
        raise codes.CodeError(f"{cell.name}: no code {code!r} in the trim table, which has codes {numbers}")
    rows = {number: {} for number in numbers}
    table = {g.name: {} for g in groups}
    trimmed = {name for number in numbers
               for name, value in codes.changes(codes.find(trim, number), "strapped", cell.counts, table).items()
               if value}
    for kind in ("nfet", "pfet"):
        kind_groups = [g for g in reference if g.kind == kind]
        placed, _ = place(kind_groups, cell.supply, cell.ground, frozenset(trimmed))
        names = {g.name: g for g in kind_groups}
        for number in numbers:
            entry = codes.find(trim, number)
            bypassed = {k: v for k, v in codes.changes(entry, "bypassed", cell.counts, table).items() if k in names}
            strapped = {k: v for k, v in codes.changes(entry, "strapped", cell.counts, table).items() if k in names}
            islands = network_at_code(placed, kind_groups, bypassed, strapped, cell.supply, cell.ground)
            if style == "non-merged":
                islands = non_merged([f for island in islands for f in island.fingers])
            rows[number][kind] = islands
    return rows


def _slots(needed, ports):
    """Return one track list for every code: each net that some code needs, in a fixed order."""
    port_names = [p for p, _ in ports]
    union = set().union(*needed)
    return [n for n in port_names if n in union] + sorted(n for n in union if n not in port_names)


def compose(cell, table, style, trim=None, code=None):
    """Draw a cell of one nfet row and one pfet row under a deep n-well.

    With a trim table and a code, the cell is drawn at that code, with the
    diffusion and poly of every other code of the table and its own metal.
    Without them, it is drawn as the finger table gives it.
    """
    if style not in STYLES:
        raise ValueError(f"{cell.name}: unknown style {style!r}, expected one of {', '.join(STYLES)}")
    if (trim is None) != (code is None):
        raise ValueError(f"{cell.name}: give both a trim table and a code, or neither")
    groups = read_groups(table, cell.counts, cell.groups)
    unit = table["unit"]
    widths = {"nfet": unit["nfet_width_nm"], "pfet": unit["pfet_width_nm"]}
    length = unit["length_nm"]
    port_names = [p for p, _ in cell.ports]

    # Order fingers of each row; both styles share the merged anchors
    if trim is None:
        rows_at = {None: {}}
        for kind in ("nfet", "pfet"):
            islands, _ = place([g for g in groups if g.kind == kind], cell.supply, cell.ground)
            if style == "non-merged":
                islands = non_merged([f for island in islands for f in island.fingers])
            rows_at[None][kind] = islands
    else:
        rows_at = _code_rows(cell, groups, style, trim, code)
    rows = rows_at[code]
    fingers = []
    for kind in ("nfet", "pfet"):
        kind_fingers = [f for island in rows[kind] for f in island.fingers]
        opposite = cell.ground if kind == "pfet" else cell.supply
        check_series_parallel(kind_fingers, set(port_names), {opposite})
        fingers.extend(kind_fingers)

    # Give every row the tracks that any code needs, empty where this code needs none
    tracks = {}
    drawn = {}
    for kind in ("nfet", "pfet"):
        needed = {}
        for number, code_rows in rows_at.items():
            islands = code_rows[kind]
            gate_nets = sorted({f.gate for island in islands for f in island.fingers})
            needed[number] = _tracks(islands, gate_nets, cell.ports)
        slots = [_slots([set(d) for d, _ in needed.values()], cell.ports),
                 _slots([set(g) for _, g in needed.values()], cell.ports)]
        diffusion, gates = [[net if net in set(own) else None for net in slot]
                            for slot, own in zip(slots, needed[code])]
        tracks[kind] = ([n for n in diffusion if n], [n for n in gates if n])
        drawn[kind] = draw_row(rows[kind], kind, widths[kind], length, diffusion, gates)

    # Enclose the rows, with a tap bar where the rings leave a pfet out of latch-up reach
    layout, rings = _enclose(cell, drawn, bar=False)
    if _latchup_gaps(layout, "pdiff", rings["ntaps"]):
        layout, rings = _enclose(cell, drawn, bar=True)
    for diffusion, taps, rule_name in (("pdiff", rings["ntaps"], "LU.3"), ("ndiff", rings["ptaps"], "LU.2.1")):
        gaps = _latchup_gaps(layout, diffusion, taps)
        if gaps:
            x1, y1, x2, y2 = gaps[0]
            raise ValueError(f"{cell.name}: {diffusion} at ({x1}, {y1}, {x2}, {y2}) nm is out of tap reach ({rule_name})")
    ptap, well, guard = rings["ptap"], rings["well"], rings["guard"]

    # Collect track heights and ring sides of each net
    stops = {}
    track_rects = {}
    for pin in layout.pins:
        if pin.layer == "metal1":
            stops.setdefault(pin.net, []).append(("via", pin.center_y))
            track_rects.setdefault(pin.net, []).append(pin)
    ring_sides = []
    for ring in (ptap, well, guard):
        for pin in ring.pins:
            if pin.x2 - pin.x1 > pin.y2 - pin.y1:
                ring_sides.append(pin)

    # Join each net's tracks and ring sides with a metal 2 column
    columns = _column_nets(cell.ports, [tracks["nfet"][0], tracks["nfet"][1], tracks["pfet"][0], tracks["pfet"][1]])
    half = COLUMN_WIDTH // 2
    column_x = {}
    for index, net in enumerate(columns):
        x = COLUMN_START + index * COLUMN_PITCH
        column_x[net] = x
        points = list(stops.get(net, []))
        points += [("tie", side.center_y) for side in ring_sides
                   if side.net == net and side.x1 + TIE_PAD[0] <= x <= side.x2 - TIE_PAD[0]]
        if not points:
            raise ValueError(f"{cell.name}: net {net} has no track or ring to join")
        for kind, y in points:
            if kind == "via":
                _via(layout, x, y)
            else:
                _tie(layout, x, y)
        ys = [y for _, y in points]
        low, high = min(ys) - 170, max(ys) + 170
        layout.add("metal2", x - half, low, x + half, high)

        # Reach the column from tracks that end short of it
        for pin in track_rects.get(net, []):
            if pin.x2 < x + 160:
                layout.add("metal1", pin.x2 - 10, pin.y1, x + 160, pin.y2)

        # Label ports on the column
        if net in port_names:
            number = port_names.index(net) + 1
            direction = dict(cell.ports)[net]
            use = "power" if net == cell.supply else "ground" if net == cell.ground else "signal"
            middle = (low + high) // 2 // 5 * 5
            layout.labels.append(Label(net, "metal2", x - half, middle - half, x + half, middle + half,
                                       number, direction, use))

    # Label inner nets that benches probe
    for net in cell.probes:
        contacts = [pin for pin in layout.pins if pin.net == net and pin.layer == "li"]
        if not contacts:
            raise ValueError(f"{cell.name}: probed net {net} has no contact to label")
        pin = min(contacts, key=lambda p: (p.y1, p.x1))
        x, y = (pin.x1 + pin.x2) // 2 // 5 * 5, (pin.y1 + pin.y2) // 2 // 5 * 5
        layout.labels.append(Label(net, "li", x - 5, y - 5, x + 5, y + 5))

    # Write the views
    tcl = magic_tcl(layout, cell.name, f"{cell.title}, {style} style")
    body = {"nfet": cell.supply, "pfet": cell.supply}
    sch = schematic(fingers, cell.ports, widths, length, body, title=f"{cell.title}")
    return Drawn(cell.name, layout, tcl, sch, fingers, cell.ports)
