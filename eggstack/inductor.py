"""Lumped model of the SG13_dev inductor2 spiral, and a second calculation of its inductance.

The closed forms below are the ones models/inductor2.lib evaluates: the modified
Wheeler inductance of an octagonal spiral, series resistance from the drawn
centre-line length with a skin-effect factor, oxide capacitance from the drawn
metal area, and a substrate network for each terminal. The second calculation
sums partial inductances (Neumann integrals) over the centre-line segments that
the PCell draws, and also gives the mutual inductance between two coils.
"""

import json
import math
import numbers
import sys

import numpy

from eggstack.errors import EggstackError

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# modified Wheeler constants for an octagon
K1 = 2.25
K2 = 3.55

# PCell limits and drawing constants, from the kit's inductor2 PCell code
W_MIN_UM = 2.0
S_MIN_UM = 2.1
D_MIN_UM = 15.48
GRID_UM = 0.01
LEAD_START_UM = 30.0
TAN8 = math.tan(math.pi / 8)

# TopMetal2 sheet resistance at the kit's resistor corners (RSTM2), in ohm/sq. The model file
# derives the same three values from rsh_rhigh of the cornerRES.lib section a deck loads.
SHEET_CORNERS = {"typ": 0.011, "wcs": 0.0145, "bcs": 0.0075}

# TopMetal2 and TopMetal1 (process specification sections 2.13 and 2.16, parasitics ITF)
TM2_SHEET = SHEET_CORNERS["typ"]
TM2_THICK_UM = 3.0
TM1_SHEET = 0.018
TM1_THICK_UM = 2.0
TOPVIA2_OHM = 1.1
TM2_TC1 = 3.8e-3
NOMINAL_C = 27.0

# dielectric heights of the metal bottoms above the silicon surface
TM2_HEIGHT_UM = 11.23
TM1_HEIGHT_UM = 6.43
OXIDE_ER = 4.1

# substrate bulk (process specification, RSBLK and section 1.1)
SUBSTRATE_OHM_M = 0.50
SILICON_ER = 11.9

LO_HZ = 1.572e9


def check_geometry(w_um, s_um, d_um, turns):
    values = {"w": w_um, "s": s_um, "d": d_um, "turns": turns}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise EggstackError("inductor2", f"{name} must be a finite number, got {value!r}")
    if turns < 1 or turns != int(turns):
        raise EggstackError("inductor2", f"turns must be a whole number of at least 1, got {turns}")
    if w_um < W_MIN_UM:
        raise EggstackError("inductor2", f"w {w_um} um is below the PCell minimum of {W_MIN_UM} um")
    if s_um < S_MIN_UM:
        raise EggstackError("inductor2", f"s {s_um} um is below the PCell minimum of {S_MIN_UM} um")
    if d_um < D_MIN_UM:
        raise EggstackError("inductor2", f"d {d_um} um is below the PCell minimum of {D_MIN_UM} um")
    drawn = pcell_min_diameter(w_um, s_um, int(turns))
    if d_um < drawn - 1e-9:
        raise EggstackError(
            "inductor2",
            f"d {d_um} um is below {drawn:.3f} um, the least inner diameter the PCell draws for "
            f"w {w_um} um, s {s_um} um and {int(turns)} turns (it would silently draw {drawn:.3f} um)")


def _grid_fix(value):
    # the PCell truncates to its 0.005 um grid
    return math.floor(value * 200 + 1e-9) / 200


def pcell_min_diameter(w_um, s_um, turns):
    """The PCell's own floor on d (inductor_minD), which it applies without a warning."""
    root2 = math.sqrt(2)
    if turns == 1:
        return _grid_fix((s_um + 2 * w_um) * (1 + root2) / 2 + GRID_UM * 2) * 2
    cross = _grid_fix(w_um / root2 + s_um / 2) + _grid_fix(s_um * 0.4143)
    if turns == 2:
        return _grid_fix((cross + 0.02 + w_um) * 2 * (1 + root2) + 0.01)
    return _grid_fix((cross * 2 + 2 * s_um + 4 * w_um) * (1 + root2))


# closed forms shared with models/inductor2.lib

def outer_diameter(w_um, s_um, d_um, turns):
    check_geometry(w_um, s_um, d_um, turns)
    return d_um + 2 * turns * w_um + 2 * (turns - 1) * (s_um + GRID_UM)


def modified_wheeler(turns, inner_um, outer_um):
    """Inductance in H of an octagonal spiral from its turns and inner and outer diameters."""
    average = (outer_um + inner_um) / 2
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    return K1 * MU0 * turns ** 2 * average * 1e-6 / (1 + K2 * fill)


def wheeler_inductance(w_um, s_um, d_um, turns):
    return modified_wheeler(turns, d_um, outer_diameter(w_um, s_um, d_um, turns))


def _crossing(w_um, s_um):
    """Half-width of the gap a crossover leaves in a turn, and the extra length of its 45-degree jog."""
    gap = w_um / math.sqrt(2) + s_um / 2 + 0.4143 * s_um + 2 * GRID_UM
    jog = (math.sqrt(2) - 1) * (w_um + s_um)
    return gap, jog


def _lead(w_um, s_um, turns):
    gap, _ = _crossing(w_um, s_um)
    x = gap + s_um + 1.5 * w_um if turns > 2 else (w_um + s_um) / 2
    top = turns * w_um + (turns - 1) * s_um + LEAD_START_UM
    return x, top


def drawn_length(w_um, s_um, d_um, turns):
    """Centre-line current path in um on TopMetal2 and on TopMetal1, and the number of TopVia2 arrays."""
    check_geometry(w_um, s_um, d_um, turns)
    turns = int(turns)
    gap, jog = _crossing(w_um, s_um)
    lead_x, lead_top = _lead(w_um, s_um, turns)
    lead = lead_top - w_um / 2
    crossings = turns - 1
    rings = 8 * TAN8 * (turns * (d_um + w_um) + turns * (turns - 1) * (w_um + s_um + GRID_UM))
    top2 = rings - 2 * lead_x - crossings * (2 * gap + w_um - jog)
    top1 = crossings * (2 * gap + w_um + jog)
    if turns == 1:
        return top2 + 2 * lead, 0.0, 0
    return top2, top1 + 2 * lead, 2 + 2 * crossings


def metal_area(w_um, s_um, d_um, turns):
    """Drawn TopMetal2 and TopMetal1 area in um2."""
    check_geometry(w_um, s_um, d_um, turns)
    turns = int(turns)
    gap, jog = _crossing(w_um, s_um)
    lead_x, lead_top = _lead(w_um, s_um, turns)
    crossings = turns - 1
    rings = 8 * TAN8 * w_um * (turns * (d_um + w_um) + turns * (turns - 1) * (w_um + s_um + GRID_UM))
    top2 = rings - w_um * (2 * (2 * turns - 1) * gap + 2 * lead_x - w_um) \
        + crossings * w_um * (2 * gap + jog) + 2 * gap * w_um
    top1 = crossings * w_um * (2 * gap + 2 * w_um + jog)
    leads = 2 * w_um * (lead_top + 1)
    if turns == 1:
        return top2 + leads - 2 * w_um ** 2, 0.0
    return top2, top1 + leads


def vias_per_array(w_um):
    # the PCell's round(x - 0.5), written as the floor the model file can evaluate
    return max(1, math.floor((w_um + 0.06) / 1.96)) ** 2


def skin_factor(sheet, thickness_um, frequency):
    """Ratio of AC to DC resistance of a strip with current crowded to one face."""
    if frequency <= 0:
        return 1.0
    thickness = thickness_um * 1e-6
    depth = math.sqrt(sheet * thickness / (math.pi * frequency * MU0))
    return thickness / (depth * (1 - math.exp(-thickness / depth)))


def sheet_scale(corner):
    """TopMetal2 and TopMetal1 sheet resistance at a resistor corner ("typ", "wcs" or "bcs"), relative to typical."""
    if not isinstance(corner, str) or corner not in SHEET_CORNERS:
        raise EggstackError("inductor2", f"sheet corner must be one of {', '.join(SHEET_CORNERS)}, got {corner!r}")
    return SHEET_CORNERS[corner] / SHEET_CORNERS["typ"]


def series_resistance(w_um, s_um, d_um, turns, frequency=LO_HZ, temperature=NOMINAL_C, corner="typ"):
    """Series resistance in ohm; the TopMetal2 temperature coefficient is applied to the whole.

    The sheet corner scales both metals but not the TopVia2 arrays. The skin
    factor stays at the typical sheet, as it does over temperature, so the whole
    sheet spread reaches the resistance at every frequency.
    """
    scale = sheet_scale(corner)
    top2, top1, arrays = drawn_length(w_um, s_um, d_um, turns)
    metal = scale * (TM2_SHEET * top2 * skin_factor(TM2_SHEET, TM2_THICK_UM, frequency)
                     + TM1_SHEET * top1 * skin_factor(TM1_SHEET, TM1_THICK_UM, frequency)) / w_um
    total = metal + arrays * TOPVIA2_OHM / vias_per_array(w_um)
    return total * (1 + TM2_TC1 * (temperature - NOMINAL_C))


def oxide_capacitance(w_um, s_um, d_um, turns):
    """Total oxide capacitance in F, split in halves between the two terminals by the model."""
    top2, top1 = metal_area(w_um, s_um, d_um, turns)
    return EPS0 * OXIDE_ER * (top2 / TM2_HEIGHT_UM + top1 / TM1_HEIGHT_UM) * 1e-6


def substrate_network(w_um, s_um, d_um, turns):
    """Substrate resistance (ohm) and capacitance (F) from each terminal's substrate node to sub.

    The metal footprint is taken as a disk of equal area on a half-space of bulk
    silicon; each terminal sees half of it.
    """
    top2, top1 = metal_area(w_um, s_um, d_um, turns)
    radius = math.sqrt((top2 + top1) / math.pi) * 1e-6
    resistance = SUBSTRATE_OHM_M / (2 * radius)
    capacitance = 2 * EPS0 * SILICON_ER * radius
    return resistance, capacitance


def pi_model(w_um, s_um, d_um, turns, frequency=LO_HZ, lscale=1.0, oxide=1.0, temperature=NOMINAL_C,
             corner="typ"):
    """Element values of the lumped model as models/inductor2.lib builds it."""
    resistance, capacitance = substrate_network(w_um, s_um, d_um, turns)
    return {
        "l": lscale * wheeler_inductance(w_um, s_um, d_um, turns),
        "r": series_resistance(w_um, s_um, d_um, turns, frequency, temperature, corner),
        "cox": oxide * oxide_capacitance(w_um, s_um, d_um, turns) / 2,
        "rsub": resistance,
        "csub": capacitance,
    }


def admittance(model, frequency):
    """Y11 and Y21 of the pi model with sub grounded."""
    omega = 2 * math.pi * frequency
    series = 1 / (model["r"] + 1j * omega * model["l"])
    substrate = 1 / model["rsub"] + 1j * omega * model["csub"]
    if model["cox"] > 0:
        shunt = 1 / (1 / (1j * omega * model["cox"]) + 1 / substrate)
    else:
        shunt = 0
    return series + shunt, -series


def quality_factor(w_um, s_um, d_um, turns, frequency=LO_HZ, lscale=1.0, oxide=1.0, temperature=NOMINAL_C,
                   corner="typ"):
    """Single-ended Q, -Im(Y11)/Re(Y11), with the other terminal and sub grounded."""
    model = pi_model(w_um, s_um, d_um, turns, frequency, lscale, oxide, temperature, corner)
    y11, _ = admittance(model, frequency)
    return -y11.imag / y11.real


# drawable geometry for an inductance

WIDTHS_UM = (4.0, 6.0, 8.0, 10.0, 12.0, 15.0)
TURNS_MAX = 10
L_TOLERANCE = 0.005

# Without a given ceiling, coils stop at 400 um outside. The cell's 1.1 mm2 area
# limit leaves each of its eight coils at most about 370 um square, and a gate
# inductor may take a little more than its share.
OUTER_MAX_UM = 400.0


def _on_grid(value_um, up):
    steps = value_um / GRID_UM
    steps = math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)
    return round(steps * GRID_UM, 2)


def _nanohenry(inductance_h):
    return f"{inductance_h * 1e9:.4g} nH"


def _turns_text(turns):
    return "1 turn" if turns == 1 else f"{turns} turns"


def _check_positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise EggstackError("inductor2", f"{name} must be a positive number, got {value!r}")


def diameter_range(w_um, s_um, turns, outer_max_um=OUTER_MAX_UM):
    """Least and greatest d on the PCell's 0.01 um grid that it draws as given, within outer_max_um outside.

    The least d is rounded up because the PCell truncates d to its grid and would
    then raise it to its floor without a warning. Returns None when the coil is
    wider than outer_max_um even at the least d.
    """
    least = _on_grid(max(D_MIN_UM, pcell_min_diameter(w_um, s_um, turns)), up=True)
    rings = outer_diameter(w_um, s_um, least, turns) - least
    greatest = _on_grid(outer_max_um - rings, up=False)
    if greatest < least:
        return None
    return least, greatest


def _solve_diameter(inductance_h, w_um, s_um, turns, least, greatest):
    """d on the grid at which wheeler_inductance meets the target, or None if [least, greatest] does not hold it."""
    if wheeler_inductance(w_um, s_um, least, turns) > inductance_h * (1 + L_TOLERANCE):
        return None
    if wheeler_inductance(w_um, s_um, greatest, turns) < inductance_h * (1 - L_TOLERANCE):
        return None

    # bisection, L rising with d
    low, high = least, greatest
    while high - low > GRID_UM / 10:
        middle = (low + high) / 2
        if wheeler_inductance(w_um, s_um, middle, turns) < inductance_h:
            low = middle
        else:
            high = middle

    d_um = min(max(_on_grid((low + high) / 2, up=False), least), greatest)
    above = min(round(d_um + GRID_UM, 2), greatest)
    if (abs(wheeler_inductance(w_um, s_um, above, turns) - inductance_h)
            < abs(wheeler_inductance(w_um, s_um, d_um, turns) - inductance_h)):
        d_um = above
    error = wheeler_inductance(w_um, s_um, d_um, turns) / inductance_h - 1
    if abs(error) > L_TOLERANCE:
        raise EggstackError(
            "inductor2", f"d {d_um} um gives {_nanohenry(wheeler_inductance(w_um, s_um, d_um, turns))} for "
            f"w {w_um} um and {_turns_text(turns)}, {error:+.2%} from the target {_nanohenry(inductance_h)}")
    return d_um


def geometry_for(inductance_h, w_um=None, s_um=S_MIN_UM, turns=None, frequency=LO_HZ, outer_max_um=None,
                 objective="q"):
    """A drawable inductor2 geometry (w_um, s_um, d_um, turns) whose model inductance is inductance_h.

    A width or a number of turns left as None is searched over WIDTHS_UM and 1 to
    TURNS_MAX. Of the geometries that meet the target within L_TOLERANCE, fit
    within outer_max_um outside (OUTER_MAX_UM if None) and are still inductive at
    frequency, objective "q" takes the one of highest quality_factor and "area"
    the one of least outer diameter.
    """
    _check_positive("inductance in H", inductance_h)
    _check_positive("frequency in Hz", frequency)
    if outer_max_um is not None:
        _check_positive("outer_max_um", outer_max_um)
    if objective not in ("q", "area"):
        raise EggstackError("inductor2", f"objective must be 'q' or 'area', got {objective!r}")

    # given sizes, checked against a d that clears every PCell floor
    check_geometry(WIDTHS_UM[0] if w_um is None else w_um, s_um, 1e6, 1 if turns is None else turns)
    outer_max = OUTER_MAX_UM if outer_max_um is None else outer_max_um
    widths = WIDTHS_UM if w_um is None else (w_um,)
    turn_counts = range(1, TURNS_MAX + 1) if turns is None else (int(turns),)

    # candidates
    ends, solved, resonant = [], [], 0
    for count in turn_counts:
        for width in widths:
            span = diameter_range(width, s_um, count, outer_max)
            if span is None:
                continue
            least, greatest = span
            ends.append((wheeler_inductance(width, s_um, least, count), (width, s_um, least, count)))
            ends.append((wheeler_inductance(width, s_um, greatest, count), (width, s_um, greatest, count)))
            d_um = _solve_diameter(inductance_h, width, s_um, count, least, greatest)
            if d_um is None:
                continue
            quality = quality_factor(width, s_um, d_um, count, frequency)
            if quality <= 0:
                resonant += 1
                continue
            outer = outer_diameter(width, s_um, d_um, count)
            solved.append((quality, outer, (float(width), float(s_um), d_um, count)))

    # pick
    if solved:
        if objective == "q":
            best = min(solved, key=lambda item: (-item[0], item[1], item[2]))
        else:
            best = min(solved, key=lambda item: (item[1], -item[0], item[2]))
        return best[2]

    # or say why none
    target = _nanohenry(inductance_h)
    searched_w = f"w {WIDTHS_UM[0]:g} to {WIDTHS_UM[-1]:g} um" if w_um is None else f"w {w_um:g} um"
    searched_turns = f"1 to {TURNS_MAX} turns" if turns is None else _turns_text(int(turns))
    searched = f"{searched_w}, {searched_turns}"
    if not ends:
        raise EggstackError("inductor2", f"{target} is out of reach: no inductor2 of {searched} and s {s_um:g} um "
                            f"fits within {outer_max:g} um outside at the PCell's smallest d")
    lowest, (width, _, d_um, count) = min(ends)
    if inductance_h < lowest:
        raise EggstackError("inductor2", f"{target} is too small: the least drawable is {_nanohenry(lowest)}, "
                            f"{_turns_text(count)} of w {width:g} um at the PCell's smallest d of {d_um:g} um")
    highest, (width, _, d_um, count) = max(ends)
    if inductance_h > highest:
        raise EggstackError("inductor2", f"{target} is too large: the most within {outer_max:g} um outside is "
                            f"{_nanohenry(highest)}, {_turns_text(count)} of w {width:g} um at d {d_um:g} um")
    if resonant:
        raise EggstackError("inductor2", f"{target} is out of reach: every inductor2 of {searched} that gives it "
                            f"is past its self-resonance at {frequency / 1e6:g} MHz")
    raise EggstackError("inductor2", f"{target} is out of reach: it falls between the ranges that inductor2 "
                        f"of {searched} cover within {outer_max:g} um outside")


# centre-line segments as the PCell draws them

def centre_segments(w_um, s_um, d_um, turns, leads=True, closed=False):
    """Current path from terminal LA to LB as straight segments.

    Returns an array of shape (n, 2, 3) of start and end points in um, and a
    list naming each segment's layer (TopMetal2, TopMetal1 or TopVia2). With
    leads False the path starts and ends at the spiral's inner turn. With closed
    True a straight TopMetal1 segment returns from LB to LA, standing in for the
    circuit outside the coil.
    """
    check_geometry(w_um, s_um, d_um, turns)
    turns = int(turns)
    w, s, d = w_um, s_um, d_um
    gap, _ = _crossing(w, s)
    lead_x, lead_top = _lead(w, s, turns)
    z2 = TM2_HEIGHT_UM + TM2_THICK_UM / 2
    z1 = TM1_HEIGHT_UM + TM1_THICK_UM / 2
    step = (w + s) / 2

    # turn i centre octagon
    first_bottom = turns * w + (turns - 1) * s + LEAD_START_UM - w
    bottoms = [first_bottom - i * (w + s) for i in range(turns)]
    diameters = [d + 2 * i * (w + s + GRID_UM) for i in range(turns)]
    centres = [bottoms[i] + w + diameters[i] / 2 for i in range(turns)]
    across = [diameters[i] + w for i in range(turns)]
    band_bottom = [centres[i] - across[i] / 2 for i in range(turns)]
    band_top = [centres[i] + across[i] / 2 for i in range(turns)]

    def half_turn(i, side, upward, x_bottom, x_top):
        half = across[i] / 2
        corner = across[i] * TAN8 / 2
        points = [(x_bottom, band_bottom[i]), (corner, band_bottom[i]), (half, centres[i] - corner),
                  (half, centres[i] + corner), (corner, band_top[i]), (x_top, band_top[i])]
        points = [(side * x, y) for x, y in points]
        return points if upward else points[::-1]

    def crossover(side, x_end, y_from, y_to):
        return [(side * x_end, y_from), (side * step, y_from), (-side * step, y_to), (-side * x_end, y_to)]

    def end_x(layer):
        # a TopMetal1 conductor meets the turn at the centre of its via array
        return gap if layer == "TopMetal2" else gap + w / 2

    def band(i, at_top):
        return band_top[i] if at_top else band_bottom[i]

    # outward conductors cross on TopMetal2 at the top and on TopMetal1 at the bottom
    sides = [-1 if i % 2 == 0 else 1 for i in range(turns)]
    outward = ["TopMetal2" if i % 2 == 0 else "TopMetal1" for i in range(turns - 1)]
    inward = ["TopMetal1" if layer == "TopMetal2" else "TopMetal2" for layer in outward]

    path = []
    lead_layer = "TopMetal2" if turns == 1 else "TopMetal1"
    if leads:
        path.append(([(-lead_x, 0.0), (-lead_x, band_bottom[0])], lead_layer))

    # walk outward
    for i in range(turns):
        entry = lead_x if i == 0 else end_x(outward[i - 1])
        leave = end_x(outward[i]) if i < turns - 1 else gap
        upward = i % 2 == 0
        if upward:
            path.append((half_turn(i, sides[i], True, entry, leave), "TopMetal2"))
        else:
            path.append((half_turn(i, sides[i], False, leave, entry), "TopMetal2"))
        if i < turns - 1:
            at_top = i % 2 == 0
            points = crossover(sides[i], end_x(outward[i]), band(i, at_top), band(i + 1, at_top))
            path.append((points, outward[i]))

    # bridge across the outer turn
    outer = turns - 1
    y_bridge = band(outer, outer % 2 == 0)
    path.append(([(sides[outer] * gap, y_bridge), (-sides[outer] * gap, y_bridge)], "TopMetal2"))

    # walk back inward on the other sides
    for i in range(turns - 1, -1, -1):
        entry = gap if i == turns - 1 else end_x(inward[i])
        leave = lead_x if i == 0 else end_x(inward[i - 1])
        downward = i % 2 == 0
        if downward:
            path.append((half_turn(i, -sides[i], False, leave, entry), "TopMetal2"))
        else:
            path.append((half_turn(i, -sides[i], True, entry, leave), "TopMetal2"))
        if i > 0:
            at_top = (i - 1) % 2 == 0
            points = crossover(-sides[i], end_x(inward[i - 1]), band(i, at_top), band(i - 1, at_top))
            path.append((points, inward[i - 1]))

    if leads:
        path.append(([(lead_x, band_bottom[0]), (lead_x, 0.0)], lead_layer))
    if closed:
        start = path[0][0][0]
        finish = path[-1][0][-1]
        path.append(([finish, start], "TopMetal1"))

    # flatten to 3D segments with vias at every layer change
    segments, layers = [], []
    previous = None
    for points, layer in path:
        z = z2 if layer == "TopMetal2" else z1
        points3 = [(x, y, z) for x, y in points]
        if previous is not None and previous[2] != z:
            segments.append((previous, (previous[0], previous[1], z)))
            layers.append("TopVia2")
            points3[0] = (previous[0], previous[1], z)
        elif previous is not None:
            points3[0] = previous
        for a, b in zip(points3, points3[1:]):
            if math.dist(a, b) > 1e-9:
                segments.append((a, b))
                layers.append(layer)
        previous = points3[-1]
    return numpy.array(segments, dtype=float), layers


# partial inductances

_GAUSS_X, _GAUSS_W = numpy.polynomial.legendre.leggauss(16)


def _panels():
    """Gauss points on [0, 1], graded toward both ends where segments meet."""
    edges = numpy.array([0.0, 0.02, 0.1, 0.3, 0.5, 0.7, 0.9, 0.98, 1.0])
    points, weights = [], []
    for a, b in zip(edges, edges[1:]):
        points.append(a + (b - a) * (_GAUSS_X + 1) / 2)
        weights.append((b - a) * _GAUSS_W / 2)
    return numpy.concatenate(points), numpy.concatenate(weights)


_POINTS, _WEIGHTS = _panels()


def _neumann(first, second):
    """Mutual partial inductance matrix in H between two sets of filament segments (um)."""
    a0, a1 = first[:, 0, :], first[:, 1, :]
    b0, b1 = second[:, 0, :], second[:, 1, :]
    length_a = numpy.linalg.norm(a1 - a0, axis=1)
    length_b = numpy.linalg.norm(b1 - b0, axis=1)
    unit_a = (a1 - a0) / length_a[:, None]
    unit_b = (b1 - b0) / length_b[:, None]
    cosine = unit_a @ unit_b.T
    total = numpy.zeros_like(cosine)
    for t, weight in zip(_POINTS, _WEIGHTS):
        point = a0 + t * (a1 - a0)
        r1 = numpy.linalg.norm(point[:, None, :] - b0[None, :, :], axis=2)
        r2 = numpy.linalg.norm(point[:, None, :] - b1[None, :, :], axis=2)
        sum_r = r1 + r2
        with numpy.errstate(divide="ignore", invalid="ignore"):
            potential = numpy.log((sum_r + length_b[None, :]) / numpy.maximum(sum_r - length_b[None, :], 1e-12))
        total += weight * potential
    return MU0 / (4 * math.pi) * cosine * total * length_a[:, None] * 1e-6


def _bar_self(length_um, width_um, thickness_um):
    """Self partial inductance of a rectangular bar from two filaments at its geometric mean distance."""
    distance = 0.2235 * (width_um + thickness_um)
    ratio = length_um / distance
    return MU0 / (2 * math.pi) * length_um * 1e-6 * (
        math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def _thickness(layer):
    return {"TopMetal2": TM2_THICK_UM, "TopMetal1": TM1_THICK_UM}.get(layer, 0.0)


def _filaments(segments, layers, width_um, count):
    """Split each metal segment into count parallel filaments across its width."""
    pieces, parents = [], []
    for index, ((start, end), layer) in enumerate(zip(segments, layers)):
        direction = end - start
        across = numpy.array([-direction[1], direction[0], 0.0])
        norm = numpy.linalg.norm(across)
        if layer == "TopVia2" or norm == 0:
            pieces.append((start, end))
            parents.append(index)
            continue
        across /= norm
        for k in range(count):
            offset = (-0.5 + (k + 0.5) / count) * width_um * across
            pieces.append((start + offset, end + offset))
            parents.append(index)
    return numpy.array(pieces), numpy.array(parents)


def partial_inductance(w_um, s_um, d_um, turns, segments=None, layers=None, filaments=3):
    """Inductance in H from the self and mutual partial inductances of all segments.

    Each metal segment carries a uniform current, split into filaments across its
    width for the mutual terms; its self term is the rectangular-bar formula.
    """
    if segments is None:
        segments, layers = centre_segments(w_um, s_um, d_um, turns)
    pieces, parents = _filaments(segments, layers, w_um, filaments)
    share = numpy.bincount(parents).astype(float)[parents]
    mutual = _neumann(pieces, pieces) / numpy.outer(share, share)
    mutual[parents[:, None] == parents[None, :]] = 0.0
    lengths = numpy.linalg.norm(segments[:, 1] - segments[:, 0], axis=1)
    self_terms = sum(_bar_self(length, w_um, _thickness(layer) or w_um)
                     for length, layer in zip(lengths, layers))
    return self_terms + mutual.sum()


def mutual_inductance(segments_a, segments_b):
    """Mutual inductance in H between two coils given as segment arrays in um (no shared segments)."""
    return float(_neumann(numpy.asarray(segments_a, float), numpy.asarray(segments_b, float)).sum())


def placed(segments, origin_um):
    shift = numpy.array([origin_um[0], origin_um[1], 0.0])
    return segments + shift


def coupling_coefficient(w_um, s_um, d_um, turns, origin_a=(0.0, 0.0), origin_b=(0.0, 0.0)):
    """k between two identical coils placed with their PCell origins at origin_a and origin_b (um).

    Each coil's path is closed between its terminals, so that the open ends do not
    couple as two long wires would.
    """
    segments, layers = centre_segments(w_um, s_um, d_um, turns, closed=True)
    own = partial_inductance(w_um, s_um, d_um, turns, segments, layers)
    mutual = mutual_inductance(placed(segments, origin_a), placed(segments, origin_b))
    return mutual / own


def oriented(segments, origin_um, rotation_deg=0, mirror=False):
    """Segments of a PCell placed as KLayout places an instance: mirror about x, turn, then shift."""
    result = numpy.array(segments, float)
    if mirror:
        result[..., 1] *= -1
    angle = math.radians(rotation_deg)
    x, y = result[..., 0].copy(), result[..., 1].copy()
    result[..., 0] = x * math.cos(angle) - y * math.sin(angle) + origin_um[0]
    result[..., 1] = x * math.sin(angle) + y * math.cos(angle) + origin_um[1]
    return result


def layout_couplings(sidecar):
    """k of every pair of coils in a layout sidecar, each path taken from its left pin to its right pin.

    A positive k means that currents entering both left pins add flux in each
    other's coil.
    """
    try:
        data = json.loads(open(sidecar).read())
        coils = []
        for entry in data["coils"]:
            params = entry["params"]
            geometry = tuple(float(str(params[key]).rstrip("u")) for key in ("w", "s", "d")) + (params["nr_r"],)
            coils.append((entry["instance"], geometry, entry["origin_um"],
                          entry.get("rotation_deg", 0), entry.get("mirror", False)))
    except FileNotFoundError:
        raise EggstackError(sidecar, "file not found") from None
    except (ValueError, KeyError, TypeError) as error:
        raise EggstackError(sidecar, f"not a layout sidecar with coils ({error!r})") from None

    paths = {}
    for name, geometry, origin, rotation, mirror in coils:
        segments, layers = centre_segments(*geometry, closed=True)
        own = partial_inductance(*geometry, segments, layers)
        paths[name] = (oriented(segments, origin, rotation, mirror), own)
    result = {}
    names = sorted(paths)
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            (path_a, own_a), (path_b, own_b) = paths[first], paths[second]
            result[first, second] = mutual_inductance(path_a, path_b) / math.sqrt(own_a * own_b)
    return result


def enclosed_area(segments):
    """Signed area in um2 of the current path closed by a straight line between the terminals."""
    x0, y0 = segments[:, 0, 0], segments[:, 0, 1]
    x1, y1 = segments[:, 1, 0], segments[:, 1, 1]
    closing = segments[-1, 1, 0] * segments[0, 0, 1] - segments[0, 0, 0] * segments[-1, 1, 1]
    return 0.5 * (numpy.sum(x0 * y1 - x1 * y0) + closing)


# drawn polygons dumped from the PCell

def read_drawn(path):
    """Layers of a dump written by tests/fixtures/dump_inductor2.py."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise EggstackError(path, f"cannot read the inductor dump ({error.strerror})") from None
    if len(lines) < 2 or "generated by" not in lines[0]:
        raise EggstackError(path, "not an inductor dump: the first line does not name its generator")
    try:
        record = json.loads(lines[1])
        parameters = record["parameters"]
        geometry = tuple(float(parameters[key].rstrip("u")) for key in ("w", "s", "d")) + (int(parameters["nr_r"]),)
        for layer in ("TopMetal2", "TopMetal1", "TopMetal1.pin", "TopVia2"):
            entry = record[layer]
            record[layer]["bbox"] = [float(value) for value in entry["bbox"]]
            record[layer]["area_um2"] = float(entry["area_um2"])
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise EggstackError(path, f"garbled inductor dump ({type(error).__name__}: {error})") from None
    record["geometry"] = geometry
    return record


# datasheet numbers for one geometry

def datasheet(w_um, s_um, d_um, turns, frequency=LO_HZ, temperature=NOMINAL_C, corner="typ"):
    wheeler = wheeler_inductance(w_um, s_um, d_um, turns)
    resistance, capacitance = substrate_network(w_um, s_um, d_um, turns)
    series = series_resistance(w_um, s_um, d_um, turns, frequency, temperature, corner)
    return {
        "outer_um": outer_diameter(w_um, s_um, d_um, turns),
        "l_wheeler_nh": wheeler * 1e9,
        "l_partial_nh": partial_inductance(w_um, s_um, d_um, turns) * 1e9,
        "r_dc_ohm": series_resistance(w_um, s_um, d_um, turns, 0, temperature, corner),
        "r_ohm": series,
        "q_series": 2 * math.pi * frequency * wheeler / series,
        "q": quality_factor(w_um, s_um, d_um, turns, frequency, temperature=temperature, corner=corner),
        "cox_ff": oxide_capacitance(w_um, s_um, d_um, turns) * 1e15,
        "rsub_ohm": resistance,
        "csub_ff": capacitance * 1e15,
    }


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Model numbers of one SG13_dev inductor2 geometry.")
    parser.add_argument("--w", type=float, default=10.0, help="width in um")
    parser.add_argument("--s", type=float, default=2.1, help="spacing in um")
    parser.add_argument("--d", type=float, default=170.0, help="inner diameter in um")
    parser.add_argument("--turns", type=int, default=4)
    parser.add_argument("--frequency", type=float, default=LO_HZ, help="in Hz")
    parser.add_argument("--corner", choices=list(SHEET_CORNERS), default="typ",
                        help="resistor corner of the metal sheet resistance")
    parser.add_argument("--temperature", type=float, default=NOMINAL_C, help="in degrees C")
    parser.add_argument("--spacing", type=float, nargs="*", default=[],
                        help="edge spacings in um of a second coil placed beside the first, for k")
    parser.add_argument("--layout", help="a layout sidecar (build/gds/CELL.json): k of every pair of its coils")
    arguments = parser.parse_args(argv)
    geometry = (arguments.w, arguments.s, arguments.d, arguments.turns)
    try:
        if arguments.layout:
            for (first, second), k in layout_couplings(arguments.layout).items():
                print(f"k_{first}_{second} = {k:.6g}")
            return 0
        sheet = datasheet(*geometry, arguments.frequency, arguments.temperature, arguments.corner)
        for key, value in sheet.items():
            print(f"{key} = {value:.6g}")
        for spacing in arguments.spacing:
            origin = (sheet["outer_um"] + spacing, 0.0)
            print(f"k_{spacing:g}um = {coupling_coefficient(*geometry, (0.0, 0.0), origin):.6g}")
    except EggstackError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
