# Draws the QVCO tank cell from its design point with the kit's SG13_dev PCells, and writes
# beside the GDS a JSON file that places each coil for the extraction. One side (the N side,
# right of the symmetry axis) is drawn in the cell tank_side and placed twice, the P side as
# its mirror image. No layout is written whose coils come closer than 30 um to anything else.
#
#   klayout -zz -r layout/tank.py -rd design=design/tank.toml -rd out=build/gds/tank.gds

import json
import math
import os
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eggstack.design import load_tank  # noqa: E402
from eggstack.errors import EggstackError  # noqa: E402
from eggstack.fileio import write_atomic  # noqa: E402

sys.path.insert(0, str(ROOT / "layout"))
import floorplan  # noqa: E402

GRID = 5  # nm
LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "NWell": (31, 0),
    "Metal5": (67, 0),
    "IND": (27, 0),
    "IND.pin": (27, 2),
    "MIM": (36, 0),
    "TopMetal1": (126, 0),
}
TEXT = {"Metal2": (10, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}

# floorplan rule
COIL_CLEARANCE = 30000  # coil marker to anything else, nm

# spacings of this floorplan, nm
MIM_GAP = 2000  # between capacitors of one array
ARRAY_SPLIT = 3000  # from the coil terminal axis to either capacitor array
BAR_GAP = 2000  # MIM to TopMetal1 feed bar
SPINE = 1000  # Metal2 VTUNE spine width
GATE_SPINE = 4000  # Metal2 gate spine width, wider because it carries the varactor current
BANK_HEIGHT_MAX = 150000  # taller banks are split into columns
FEED_MAX = 20000  # TopMetal1 feed width; 30 um would need slits (Slt.c)


class LayoutError(Exception):
    pass


def um_text(value_nm):
    text = f"{value_nm / 1000.0:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


class Drawing:
    """A layout with the kit library loaded, and small helpers for boxes, PCells and vias."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cache = {}
        self.parts = {}
        self.feeds = []

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, cell, name, x0, y0, x1, y1, feed=False):
        box = pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        cell.shapes(self.layer(name)).insert(box)
        if feed:
            self.feeds.append((f"the {name} feed route {box}", box))
        else:
            self.parts.setdefault(cell.cell_index(), []).append((f"the {name} box {box}", box))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise LayoutError(f"the library {LIBRARY} has no PCell {name}")
            self.cache[key] = cell
        return self.cache[key]

    def place(self, cell, child, trans, part=True):
        cell.insert(pya.CellInstArray(child.cell_index(), trans))
        if part:
            box = child.bbox().transformed(trans)
            self.parts.setdefault(cell.cell_index(), []).append((f"the {child.name} at {box}", box))

    def shapes(self, child, name):
        """Merged boxes of one layer of a cell, in its own coordinates, left to right."""
        region = pya.Region(child.begin_shapes_rec(self.layer(name))).merged()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))

    def via(self, cell, bottom, top, x, y, columns=2, rows=2):
        stack = self.pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                         "vn_columns": columns, "vn_rows": rows})
        self.place(cell, stack, pya.Trans(x, y))
        return stack.bbox().moved(x, y)


def load_library():
    if pya.Library.library_by_name(LIBRARY) is not None:
        return
    if not os.environ.get("PDK_ROOT"):
        raise LayoutError(f"the kit library {LIBRARY} is not loaded and PDK_ROOT is not set")
    klayout = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    for folder in ("python", "python/pycell4klayout-api/source/python"):
        sys.path.append(str(klayout / folder))
    try:
        import sg13g2_pycell_lib  # noqa: F401
    except ImportError as error:
        raise LayoutError(f"cannot load the kit library {LIBRARY} from {klayout} ({error}); "
                          "set PDK_ROOT or KLAYOUT_PATH") from None
    if pya.Library.library_by_name(LIBRARY) is None:
        raise LayoutError(f"the kit library {LIBRARY} did not register")


def varactor_unit(drawing, tank):
    """One varactor PCell with its gate strap, source-drain bar and n-well tie.

    Coordinates: the active area starts at (0, 0); the Metal2 spines sit at
    x < 0 (VTUNE) and x > active width (gate). Returns the cell and its
    geometry in a dict.
    """
    var = tank.varactor
    finger = var.w_um / var.fingers
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise EggstackError(tank.path, f"[varactor] finger width {finger:g} um is under 0.3 um "
                                       "and no multiple of 10 nm; the PCell would draw it without contacts")
    mos = drawing.pcell("pmos", {"model": "sg13_lv_pmos", "w": f"{var.w_um:g}u",
                                 "l": f"{var.l_um:g}u", "ng": var.fingers})
    active = drawing.shapes(mos, "Activ")
    if len(active) != 1:
        raise LayoutError(f"the pmos PCell drew {len(active)} active areas, not one")
    width, height = active[0].width(), active[0].height()
    if abs(height - finger * 1000) > GRID:
        raise LayoutError(f"the pmos PCell drew fingers {height} nm wide, not {finger * 1000:g} nm")
    gates = drawing.shapes(mos, "GatPoly")
    stripes = [box for box in drawing.shapes(mos, "Metal1") if box.height() >= height]
    if len(gates) != var.fingers or len(stripes) != var.fingers + 1:
        raise LayoutError(f"the pmos PCell drew {len(gates)} gates and {len(stripes)} source-drain stripes "
                          f"for {var.fingers} fingers")
    contacts = pya.Region(mos.begin_shapes_rec(drawing.layer("Cont")))
    if any((pya.Region(stripe) & contacts).is_empty() for stripe in stripes):
        raise LayoutError("the pmos PCell drew a source-drain stripe without contacts")
    if height / 1000.0 + 1.0 > 20.0:
        raise EggstackError(tank.path, f"[varactor] finger width {finger:g} um leaves active area more than "
                                       "20 um from the n-well tie below it (LU.a)")

    unit = drawing.layout.create_cell("varactor_unit")
    drawing.place(unit, mos, pya.Trans(0, 0))

    # gate strap and contacts
    # The Metal1 gate bar carries the whole varactor current, so it is drawn
    # wide: a 0.6 um bar added about 5 ohm in series with each unit.
    strap0, strap1, bar1 = height + 300, height + 660, height + 2660
    drawing.box(unit, "GatPoly", gates[0].left, strap0, gates[-1].right, strap1)
    for gate in gates:
        drawing.box(unit, "GatPoly", gate.left, height, gate.right, strap0)
        centre = (gate.left + gate.right) // 2
        if gate.width() >= 640:
            for offset in (-170, 170):
                drawing.box(unit, "Cont", centre + offset - 80, strap0 + 100, centre + offset + 80, strap0 + 260)
        else:
            drawing.box(unit, "Cont", centre - 80, strap0 + 100, centre + 80, strap0 + 260)
    gate_x = width + 1000 + GATE_SPINE // 2
    drawing.box(unit, "Metal1", 0, strap0, gate_x + GATE_SPINE // 2, bar1)
    drawing.via(unit, "Metal1", "Metal2", gate_x, (strap0 + bar1) // 2, columns=4, rows=4)

    # source-drain bar and n-well tie
    tune_x = -1000 - SPINE // 2
    for stripe in stripes:
        drawing.box(unit, "Metal1", stripe.left, -300, stripe.right, 0)
    drawing.box(unit, "Metal1", -2000, -1000, stripes[-1].right, -300)
    drawing.via(unit, "Metal1", "Metal2", tune_x, -650)
    # The tie sits 0.9 um below the active area, which keeps its buried layer 0.66 um
    # from the P+ diffusion (NBL.f asks 0.5 um).
    tie_left = -2000 + 1100
    tie = drawing.pcell("ntap1", {"w": um_text(width - tie_left), "l": "1u"})
    drawing.place(unit, tie, pya.Trans(tie_left, -1900))

    return unit, {"width": width, "height": height, "bottom": -2140, "top": bar1,
                  "well": (-2400, -2600, width + 600, bar1 + 300)}


class CapacitorArray:
    """A grid of identical cap_cmim PCells on one merged Metal5 plate, fed on TopMetal1 from the right."""

    def __init__(self, drawing, plate, height_max):
        self.drawing = drawing
        self.cap = drawing.pcell("cmim", {"model": "cap_cmim", "w": f"{plate.w_um:g}u", "l": f"{plate.l_um:g}u"})
        mims = drawing.shapes(self.cap, "MIM")
        if len(mims) != 1:
            raise LayoutError(f"the cmim PCell drew {len(mims)} MIM areas, not one")
        self.mim = mims[0]
        self.top_plate = drawing.shapes(self.cap, "TopMetal1")[0].moved(-self.mim.left, -self.mim.bottom)
        rows_fit = max(1, (height_max + MIM_GAP) // (self.mim.height() + MIM_GAP))
        self.columns = math.ceil(plate.count / rows_fit)
        self.rows = math.ceil(plate.count / self.columns)
        self.count = plate.count
        self.width = self.columns * self.mim.width() + (self.columns - 1) * MIM_GAP
        self.height = self.rows * self.mim.height() + (self.rows - 1) * MIM_GAP

    def place(self, cell, right, edge, upward):
        """Place the grid with its MIM right edge at x = right and its first row against y = edge."""
        left = right - self.width
        self.placed = []
        for index in range(self.count):
            row, column = divmod(index, self.columns)
            x = left + column * (self.mim.width() + MIM_GAP)
            step = row * (self.mim.height() + MIM_GAP)
            y = edge + step if upward else edge - self.mim.height() - step
            self.drawing.place(cell, self.cap, pya.Trans(x - self.mim.left, y - self.mim.bottom))
            if column == 0:
                self.placed.append([])
            self.placed[-1].append(pya.Box(x, y, x + self.mim.width(), y + self.mim.height()))
        outline = pya.Box()
        for row in self.placed:
            for box in row:
                outline += box
        self.outline = outline
        self.plate = outline.enlarged(600, 600)
        self.drawing.box(cell, "Metal5", self.plate.left, self.plate.bottom, self.plate.right, self.plate.top)

    def bridges(self, cell, bar_left):
        """TopMetal1 from each top plate to the next one in its row, and from the last to the feed bar."""
        for row in self.placed:
            for index, box in enumerate(row):
                plate = self.top_plate.moved(box.left, box.bottom)
                height = min(10000, plate.height())
                middle = (plate.bottom + plate.top) // 2
                end = row[index + 1].left + self.top_plate.left if index + 1 < len(row) else bar_left
                self.drawing.box(cell, "TopMetal1", max(plate.left, plate.right - 1000), middle - height // 2,
                                 end, middle + height - height // 2)


def draw_side(drawing, tank):
    """The N side of the tank, right of the axis x = 0. Returns the cell and named points."""
    side = drawing.layout.create_cell("tank_side")
    var, bias = tank.varactor, tank.gate_bias

    # coil PCell and its terminals
    coil = drawing.pcell("inductor2", {"w": f"{tank.coil.w_um:g}u", "s": f"{tank.coil.s_um:g}u",
                                       "d": f"{tank.coil.d_um:g}u", "nr_r": tank.coil.turns})
    pins = drawing.shapes(coil, "IND.pin")
    if len(pins) != 2:
        raise LayoutError(f"the inductor2 PCell drew {len(pins)} terminal pins, not two")
    marker = drawing.shapes(coil, "IND")[0]
    feed = min(pins[0].width(), FEED_MAX)
    half = feed // 2
    tank_y = (pins[0].left + pins[0].right) // 2  # LA, the left pin in the coil's frame
    supply_y = (pins[1].left + pins[1].right) // 2  # LB

    # sizes of the parts
    unit, geometry = varactor_unit(drawing, tank)
    pitch = geometry["top"] - geometry["bottom"] + 500
    columns = max(1, math.ceil(var.count * pitch / BANK_HEIGHT_MAX))
    rows = math.ceil(var.count / columns)
    column_pitch = geometry["width"] + 5500
    bank_width = (columns - 1) * column_pitch + geometry["width"] + 4000
    room = marker.right - ARRAY_SPLIT
    coupling = CapacitorArray(drawing, tank.coupling, room)
    bypass = CapacitorArray(drawing, tank.bypass, room)

    # Bank, resistor and coupling array sit below the split, the bypass array above it.
    # Both arrays end at the feed bars, so the tank and gate nodes stay short and VTUNE
    # takes the long way to the axis.
    lower = 2000 + bank_width + 2000 + 3000 + 600 + coupling.width
    upper = 2600 + bypass.width
    mim_right = max(lower, upper)
    bank_left = 2000 + mim_right - lower
    resistor_x = bank_left + bank_width + 2000

    # varactor bank and its spines
    bank_top = -ARRAY_SPLIT
    first_y = bank_top - 1500 - geometry["top"]
    gate_strap = (bank_top - 1200, bank_top - 200)
    lowest = first_y - (rows - 1) * pitch
    tune_strap = (lowest + geometry["bottom"] - 2500, lowest + geometry["bottom"] - 1500)
    for index in range(var.count):
        column, row = divmod(index, rows)
        drawing.place(side, unit, pya.Trans(bank_left + 2000 + column * column_pitch, first_y - row * pitch))
    gate_spines = []
    for column in range(columns):
        x = bank_left + 2000 + column * column_pitch
        used = min(rows, var.count - column * rows)
        bottom_gate = first_y - (used - 1) * pitch + geometry["height"] + 300
        drawing.box(side, "Metal2", x - 2000, tune_strap[0], x - 1000, first_y - 300)
        gate_spines.append([x + geometry["width"] + 1000, bottom_gate, gate_strap[1]])
    well = geometry["well"]
    last = bank_left + 2000 + (columns - 1) * column_pitch
    drawing.box(side, "NWell", bank_left + 2000 + well[0], lowest + well[1], last + well[2], first_y + well[3])
    drawing.box(side, "Metal2", -1000, tune_strap[0], last - 1000, tune_strap[1])
    drawing.box(side, "Metal2", gate_spines[0][0], gate_strap[0], gate_spines[-1][0] + GATE_SPINE, gate_strap[1])
    spine = gate_spines[-1]
    spine_x = spine[0] + GATE_SPINE // 2

    # gate bias resistor and tie
    resistor = drawing.pcell("rppd", {"model": "rppd", "w": f"{bias.w_um:g}u", "l": f"{bias.l_um:g}u", "b": 0})
    ends = drawing.shapes(resistor, "Metal1")
    if len(ends) != 2:
        raise LayoutError(f"the rppd PCell drew {len(ends)} Metal1 ends, not two")
    tie_bottom = -2000
    body_x = resistor_x - (ends[0].left + ends[0].right) // 2
    body_y = tie_bottom - 1500 - ends[1].bottom + 130
    drawing.place(side, resistor, pya.Trans(body_x, body_y))
    low_end, high_end = ends[0].moved(body_x, body_y), ends[1].moved(body_x, body_y)
    gate_via_y = low_end.top - 310
    drawing.box(side, "Metal1", resistor_x - 350, gate_via_y - 310, resistor_x + 350, low_end.top)
    drawing.via(side, "Metal1", "Metal2", resistor_x, gate_via_y)
    drawing.box(side, "Metal2", spine_x, gate_via_y - 305, resistor_x + 350, gate_via_y + 305)
    drawing.place(side, drawing.pcell("ptap1", {"w": "2u", "l": "2u"}), pya.Trans(resistor_x - 1000, tie_bottom))
    drawing.box(side, "Metal1", high_end.left, high_end.bottom, high_end.right, tie_bottom + 500)
    ground_via_y = tie_bottom + 1000
    drawing.via(side, "Metal1", "Metal5", resistor_x, ground_via_y)

    # capacitor arrays
    coupling.place(side, mim_right, -ARRAY_SPLIT, upward=False)
    bypass.place(side, mim_right, ARRAY_SPLIT, upward=True)

    # gate node onto the coupling plate
    coupling_y = -ARRAY_SPLIT - coupling.mim.height() // 2
    landing = drawing.via(side, "Metal2", "Metal5", spine_x, coupling_y, columns=4, rows=8)
    drawing.box(side, "Metal5", landing.left, landing.bottom, coupling.plate.left + 600, landing.top)
    spine[1] = min(spine[1], landing.bottom, gate_via_y - 305)
    spine[2] = max(spine[2], landing.top, gate_via_y + 305)
    for x, bottom, top in gate_spines:
        drawing.box(side, "Metal2", x, bottom, x + GATE_SPINE, top)

    # VSS tie and strap
    drawing.box(side, "Metal5", resistor_x - 1000, ground_via_y - 305, resistor_x + 1000, bypass.plate.bottom + 600)
    drawing.box(side, "Metal5", -1000, bypass.plate.bottom, bypass.plate.left + 600, bypass.plate.bottom + 3000)
    ground_y = bypass.plate.bottom + 1500

    # feed bars and coil routes
    bar_left = mim_right + BAR_GAP
    bar_right = bar_left + feed
    coupling.bridges(side, bar_left)
    bypass.bridges(side, bar_left)
    drawing.box(side, "TopMetal1", bar_left, min(coupling.outline.bottom, tank_y - half),
                bar_right, max(-ARRAY_SPLIT, tank_y + half))
    drawing.box(side, "TopMetal1", bar_left, min(ARRAY_SPLIT, supply_y - half),
                bar_right, max(bypass.outline.top, supply_y + half))
    coil_x = bar_right + COIL_CLEARANCE
    drawing.box(side, "TopMetal1", bar_right, tank_y - half, coil_x, tank_y + half, feed=True)
    drawing.box(side, "TopMetal1", bar_right, supply_y - half, coil_x, supply_y + half, feed=True)

    # coil facing the axis
    coil_trans = pya.Trans(pya.Trans.M45, coil_x, 0)
    drawing.place(side, coil, coil_trans, part=False)

    return side, {
        "coil": coil, "coil_trans": coil_trans,
        "tank": (coil_x - feed, tank_y), "supply": (coil_x - feed, supply_y),
        "vtune": (0, (tune_strap[0] + tune_strap[1]) // 2), "vss": (0, ground_y),
    }


def check_floorplan(drawing, side, placements, coil, coil_trans):
    """Keep every part of both sides COIL_CLEARANCE away from both coil markers."""
    outline = pya.Region(coil.begin_shapes_rec(drawing.layer("IND"))).merged()
    if outline.count() != 1:
        raise LayoutError(f"the inductor2 PCell drew {outline.count()} IND markers, not one")
    marker = next(outline.each())
    coils, parts, feeds = {}, [], []
    for name, trans in placements:
        polygon = marker.transformed(trans * coil_trans)
        coils[f"the coil {name}"] = [(point.x / 1000.0, point.y / 1000.0) for point in polygon.each_point_hull()]
        for what, box in drawing.parts[side.cell_index()]:
            placed = box.transformed(trans)
            parts.append((what, (placed.left / 1000.0, placed.bottom / 1000.0, placed.right / 1000.0, placed.top / 1000.0)))
        for what, box in drawing.feeds:
            placed = box.transformed(trans)
            feeds.append((what, (placed.left / 1000.0, placed.bottom / 1000.0, placed.right / 1000.0, placed.top / 1000.0)))
    lines = floorplan.problems(coils, parts, feeds, COIL_CLEARANCE / 1000.0)
    if lines:
        raise LayoutError("the floorplan breaks the coil clearance: " + "; ".join(lines))
    return floorplan.clearance(coils, parts, feeds)[0]


def build(design, out):
    tank = load_tank(design)
    load_library()
    drawing = Drawing()
    side, points = draw_side(drawing, tank)
    top = drawing.layout.create_cell(tank.name)
    mirror = pya.Trans(pya.Trans.M90, 0, 0)
    placements = [("XLN", pya.Trans(0, 0)), ("XLP", mirror)]
    for _, trans in placements:
        drawing.place(top, side, trans, part=False)
    clearance = check_floorplan(drawing, side, placements, points["coil"], points["coil_trans"])

    # port labels
    labels = [("TN", "TopMetal1", points["tank"]), ("AN", "TopMetal1", points["supply"]),
              ("TP", "TopMetal1", (-points["tank"][0], points["tank"][1])),
              ("AP", "TopMetal1", (-points["supply"][0], points["supply"][1])),
              ("VTUNE", "Metal2", points["vtune"]), ("VSS", "Metal5", points["vss"])]
    for name, layer, (x, y) in labels:
        top.shapes(drawing.layout.layer(*TEXT[layer])).insert(pya.Text(name, x, y))

    # interface for the extraction
    box = top.bbox()
    marker = pya.Region(points["coil"].begin_shapes_rec(drawing.layer("IND"))).bbox()
    pins = drawing.shapes(points["coil"], "IND.pin")
    nets = {"XLP": ("TP", "AP"), "XLN": ("TN", "AN")}
    coils = []
    for name, side_trans in sorted(placements):
        trans = side_trans * points["coil_trans"]
        centres = [trans * pya.Point((pin.left + pin.right) // 2, (pin.bottom + pin.top) // 2) for pin in pins]
        area = marker.transformed(trans)
        coils.append({
            "instance": name,
            "origin_um": [trans.disp.x / 1000.0, trans.disp.y / 1000.0],
            "rotation_deg": trans.angle * 90,
            "mirror": trans.is_mirror(),
            "klayout_trans": str(trans.to_dtype(drawing.layout.dbu)),
            "params": {"w": f"{tank.coil.w_um:g}u", "s": f"{tank.coil.s_um:g}u",
                       "d": f"{tank.coil.d_um:g}u", "nr_r": tank.coil.turns},
            "terminals": [
                {"pin": pin, "label": label, "net": net, "centre_um": [centre.x / 1000.0, centre.y / 1000.0]}
                for pin, label, net, centre in zip(("left", "right"), ("LA", "LB"), nets[name], centres)
            ],
            "marker_bbox_um": [area.left / 1000.0, area.bottom / 1000.0, area.right / 1000.0, area.top / 1000.0],
        })
    devices = {}
    for instance in top.begin_instances_rec():
        cell = instance.inst_cell()
        if cell.is_pcell_variant() or cell.is_library_cell():
            name = cell.pcell_declaration().name() if cell.pcell_declaration() else cell.name
            devices[name] = devices.get(name, 0) + 1
    interface = {
        "generated_by": f"layout/tank.py from {design}; do not edit",
        "cell": tank.name,
        "size_um": [box.width() / 1000.0, box.height() / 1000.0],
        "bbox_um": [box.left / 1000.0, box.bottom / 1000.0, box.right / 1000.0, box.top / 1000.0],
        "coil_clearance_um": round(clearance, 3),
        "coils": coils,
        "pcells": dict(sorted(devices.items())),
    }

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f".{out.stem}.partial{out.suffix}")
    try:
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_libname = "tank_generated_by_layout_tank_py"
        drawing.layout.write(str(temporary), options)
        write_atomic(out.with_suffix(".json"), json.dumps(interface, indent=2) + "\n")
        os.replace(temporary, out)
    finally:
        temporary.unlink(missing_ok=True)
    return interface


def discard(out):
    for path in (Path(out), Path(out).with_suffix(".json")):
        path.unlink(missing_ok=True)


def main():
    names = globals()
    design = names.get("design", "design/tank.toml")
    out = names.get("out", "build/gds/tank.gds")

    # A failed run removes the previous outputs, so that nothing downstream reads a stale layout.
    try:
        interface = build(design, out)
    except (EggstackError, LayoutError) as error:
        discard(out)
        print(f"layout/tank.py: {error}", file=sys.stderr)
        sys.exit(1)
    except Exception:
        discard(out)
        raise
    width, height = interface["size_um"]
    print(f"wrote {out}: {width:.2f} x {height:.2f} um")


main()
