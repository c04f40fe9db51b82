"""edpal7t primitive templates"""

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from . import GATE_CONTACT, HEIGHT, KEEPOUT, RAILS, RULES, SITE, SPLIT, TAP, WELLS, ZONES, on_grid

RAIL_NETS = {"nmos": "VGND", "pmos": "VPWR"}


def rect(layer, x0, y0, x1, y1, net=None, purpose="drawing"):
    for value in (x0, y0, x1, y1):
        if not on_grid(value):
            raise ValueError(f"{layer} edge {value} nm is off the 5 nm grid")
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"{layer} rectangle ({x0}, {y0}) ({x1}, {y1}) is empty")
    return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose], netname=net)


def _snap_down(value):
    return int(value) // 5 * 5


class Shapes:
    """Named rectangles and pins of one template instance"""

    def __init__(self):
        self.elements = {}
        self.pins = {}

    def add(self, shape):
        self.elements[f"r{len(self.elements)}"] = shape
        return shape

    def pin(self, net, shape):
        self.pins.setdefault(net, []).append(shape)


def _wrap(name, build, size):
    def bbox_func(params):
        width, height = size(params)
        return np.array([[0, 0], [width, height]])

    def pins_func(params):
        shapes = build(params)
        return {
            f"{net}_{index}": Pin(xy=shape.xy, layer=["li1", "pin"], netname=net)
            for net, rects in shapes.pins.items()
            for index, shape in enumerate(rects)
        }

    def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
        shapes = build(params)
        width, height = size(params)
        return VirtualInstance(
            name=name,
            libname="edpal",
            cellname=name,
            xy=np.array([0, 0]),
            native_elements=shapes.elements,
            shape=shape,
            pitch=pitch,
            unit_size=[width, height],
            pins=pins_func(params),
            transform=transform,
            params=dict(params, shapes=shapes),
        )

    return UserDefinedTemplate(bbox_func=bbox_func, pins_func=pins_func, generate_func=generate_func, name=name)


# device rows

def mos_columns(params):
    """x of each diffusion column contact and each gate, from the left diffusion edge"""
    rules = RULES
    terms, gates = params["terms"], params["gates"]
    if len(terms) != len(gates) + 1:
        raise ValueError("a device row has one more diffusion terminal than gates")
    lengths = gate_lengths(params)
    cursor = params["x"]
    contacts, gate_x = [], []
    for index, term in enumerate(terms):
        outer = index in (0, len(terms) - 1)
        if term is None:
            if outer:
                cursor += rules["sd_extension"]
            else:
                cursor += rules["poly_space"]
            contacts.append(None)
        else:
            edge = rules["licon_diff_enclosure"] if index == 0 else rules["licon_gate_space"]
            cursor += edge
            contacts.append(cursor)
            cursor += rules["licon"]
            cursor += rules["licon_diff_enclosure"] if index == len(terms) - 1 else rules["licon_gate_space"]
        if index < len(gates):
            gate_x.append(cursor)
            cursor += lengths[index]
    return contacts, gate_x, cursor


def gate_lengths(params):
    """Drawn length of each gate in a device row, the rule minimum unless lengths is given"""
    gates = params["gates"]
    lengths = params.get("lengths") or [RULES["gate_length"]] * len(gates)
    if len(lengths) != len(gates):
        raise ValueError(f"{len(lengths)} gate lengths for {len(gates)} gates")
    for length in lengths:
        if length < RULES["gate_length"] or not on_grid(length):
            raise ValueError(f"gate length {length} nm is below the minimum or off the 5 nm grid")
    return list(lengths)


def _licon_stack(low, high):
    """Bottom edges of a licon column that fits between low and high"""
    pitch = RULES["licon"] + RULES["licon_space"]
    span = high - low
    count = (span + RULES["licon_space"]) // pitch
    if count < 1:
        raise ValueError(f"no licon fits between {low} and {high}")
    if count == 1:
        return [_snap_down((low + high - RULES["licon"]) / 2)]
    step = (span - RULES["licon"]) / (count - 1)
    return [low + _snap_down(i * step) for i in range(count)]


def _mos_shapes(kind, params):
    shapes = Shapes()
    width = params["w"]
    rail = RAIL_NETS[kind]
    li_gap = RULES["li1_space"] + RULES["li1_licon_enclosure_end"]
    if kind == "nmos":
        y0 = params.get("y0", ZONES["ndiff_bottom"])
        y1 = y0 + width
        if y1 > ZONES["ndiff_top"]:
            raise ValueError(f"nmos top {y1} is above the ndiff zone")
        if width < RULES["nfet_min_width"]:
            raise ValueError(f"nmos width {width} is below the minimum")
        inner_low = RAILS["li1_width"] // 2 + li_gap
        inner_high = HEIGHT
        diff_layer = "diff"
        poly_low, poly_high = y0 - RULES["poly_endcap"], params.get("poly_to", GATE_CONTACT["licon_top"])
    else:
        y1 = params.get("y1", ZONES["pdiff_top"])
        y0 = y1 - width
        if y0 < ZONES["pdiff_bottom"]:
            raise ValueError(f"pmos bottom {y0} is below the pdiff zone")
        if width < RULES["pfet_min_width"]:
            raise ValueError(f"pmos width {width} is below the minimum")
        inner_low = 0
        inner_high = HEIGHT - RAILS["li1_width"] // 2 - li_gap
        diff_layer = "diff"
        poly_low, poly_high = params.get("poly_to", GATE_CONTACT["licon_bottom"]), y1 + RULES["poly_endcap"]

    contacts, gate_x, right = mos_columns(params)
    left = params["x"]
    if left < KEEPOUT["diff_to_side"]:
        raise ValueError(f"{kind} diffusion at x = {left} is inside the side keep-out")
    shapes.add(rect(diff_layer, left, y0, right, y1))
    for x, length in zip(gate_x, gate_lengths(params)):
        shapes.add(rect("poly", x, poly_low, x + length, poly_high))

    end = RULES["licon_diff_enclosure_end"]
    for x, term in zip(contacts, params["terms"]):
        if x is None:
            continue
        low, high = y0 + end, y1 - end
        if term != rail:
            low, high = max(low, inner_low), min(high, inner_high)
        if term in params.get("licon_range", {}):
            wanted_low, wanted_high = params["licon_range"][term]
            low, high = max(low, wanted_low), min(high, wanted_high)
        bottoms = _licon_stack(low, high)
        for bottom in bottoms:
            shapes.add(rect("licon1", x, bottom, x + RULES["licon"], bottom + RULES["licon"]))
        pad_low = bottoms[0] - RULES["li1_licon_enclosure_end"]
        pad_high = bottoms[-1] + RULES["licon"] + RULES["li1_licon_enclosure_end"]
        if term == rail:
            if kind == "nmos":
                pad_low = -RAILS["li1_width"] // 2
            else:
                pad_high = HEIGHT + RAILS["li1_width"] // 2
        pad = shapes.add(rect("li1", x, pad_low, x + RULES["licon"], pad_high, net=term))
        shapes.pin(term, pad)
    shapes.right = right
    shapes.gate_x = gate_x
    shapes.contact_x = contacts
    shapes.diff_y = (y0, y1)
    return shapes


def _mos_size(params):
    _, _, right = mos_columns(params)
    return right, HEIGHT


nmos = _wrap("nmos", lambda params: _mos_shapes("nmos", params), _mos_size)
pmos = _wrap("pmos", lambda params: _mos_shapes("pmos", params), _mos_size)


# gate contact

def _gate_contact_shapes(params):
    """Poly pad, licon and li1 in the channel, joined to a gate column by a poly bar"""
    shapes = Shapes()
    licon_x = params["licon_x"]
    gate_x = params["gate_x"]
    bottom, top = GATE_CONTACT["licon_bottom"], GATE_CONTACT["licon_top"]
    enclosure, end = RULES["licon_poly_enclosure"], RULES["licon_poly_enclosure_end"]
    licon_right = licon_x + RULES["licon"]
    if licon_x - enclosure < KEEPOUT["poly_to_side"]:
        raise ValueError(f"gate contact at x = {licon_x} puts poly inside the side keep-out")
    shapes.add(rect("licon1", licon_x, bottom, licon_right, top))
    shapes.add(rect("poly", licon_x - enclosure, bottom - end, licon_right + enclosure, top + end))
    bar_left = min(licon_x - enclosure, gate_x)
    bar_right = max(licon_right + enclosure, gate_x + RULES["gate_length"])
    shapes.add(rect("poly", bar_left, bottom, bar_right, top))
    li_low = bottom - RULES["li1_licon_enclosure_end"]
    li_high = top + RULES["li1_licon_enclosure_end"]
    pad = shapes.add(rect("li1", licon_x, li_low, licon_right, li_high, net=params["net"]))
    shapes.pin(params["net"], pad)
    return shapes


gate_contact = _wrap("gate_contact", _gate_contact_shapes, lambda params: (0, HEIGHT))


# row boundary

def _boundary_shapes(params):
    shapes = Shapes()
    width = params["sites"] * SITE
    half = RAILS["width"] // 2
    li_half = RAILS["li1_width"] // 2
    mcon = RULES["mcon"]
    overhang = WELLS["nwell_overhang"]

    for net, y in (("VGND", 0), ("VPWR", HEIGHT)):
        rail = shapes.add(rect("met1", 0, y - half, width, y + half, net=net))
        shapes.pin(net, rail)
        shapes.add(rect("li1", 0, y - li_half, width, y + li_half, net=net))
        for site in range(params["sites"]):
            centre = site * SITE + SITE // 2
            shapes.add(rect("mcon", centre - mcon // 2, y - mcon // 2, centre + mcon // 2, y + mcon // 2))

    shapes.add(rect("nwell", -overhang, WELLS["nwell_bottom"], width + overhang, HEIGHT + overhang))
    edge = WELLS["edge_implant"]
    if params.get("implants", True):
        shapes.add(rect("nsdm", 0, WELLS["nsdm_bottom"], width, WELLS["implant_edge"]))
        psdm_top = params.get("psdm_top", WELLS["psdm_top"])
        notch = params.get("psdm_notch")
        if notch is None:
            shapes.add(rect("psdm", 0, WELLS["implant_edge"], width, psdm_top))
        else:
            # keep psdm 110 clear of a poly licon among the pfets (licon.9)
            x0, y0, x1, y1 = notch
            pieces = [(0, WELLS["implant_edge"], width, y0), (0, y1, width, psdm_top),
                      (0, y0, x0, y1), (x1, y0, width, y1)]
            for piece in pieces:
                if piece[2] > piece[0] and piece[3] > piece[1]:
                    shapes.add(rect("psdm", *piece))
        if psdm_top < HEIGHT - edge:
            shapes.add(rect("psdm", 0, HEIGHT - edge, width, HEIGHT + edge))
    else:
        shapes.add(rect("nsdm", 0, -edge, width, edge))
        shapes.add(rect("psdm", 0, HEIGHT - edge, width, HEIGHT + edge))
    if params.get("npc", False):
        shapes.add(rect("npc", 0, GATE_CONTACT["npc_bottom"], width, GATE_CONTACT["npc_top"]))
    shapes.add(rect("areaid_sc", 0, 0, width, HEIGHT))
    shapes.add(rect("prBoundary", 0, 0, width, HEIGHT))
    return shapes


boundary = _wrap("boundary", _boundary_shapes, lambda params: (params["sites"] * SITE, HEIGHT))


# npc clear of the nfet gates

def _box(xy):
    (x0, y0), (x1, y1) = xy
    return int(x0), int(y0), int(x1), int(y1)


def _gates(shapes):
    """Every poly-over-diffusion box, from rectangles only"""
    poly = [_box(xy) for layer, purpose, xy in shapes if (layer, purpose) == ("poly", "drawing")]
    diff = [_box(xy) for layer, purpose, xy in shapes if (layer, purpose) == ("diff", "drawing")]
    gates = set()
    for p in poly:
        for d in diff:
            box = (max(p[0], d[0]), max(p[1], d[1]), min(p[2], d[2]), min(p[3], d[3]))
            if box[0] < box[2] and box[1] < box[3]:
                gates.add(box)
    return sorted(gates)


def npc_lifts(shapes, width):
    """x extent and lifted bottom of every npc lift over the nfet gates that end within npc.4 below it"""
    space, least = RULES["npc_gate_space"], RULES["npc_width"]
    npc = [_box(xy) for layer, purpose, xy in shapes if (layer, purpose) == ("npc", "drawing")]
    lifts = []
    for gate in _gates(shapes):
        for piece in npc:
            x_gap = max(piece[0] - gate[2], gate[0] - piece[2])
            y_gap = max(piece[1] - gate[3], gate[1] - piece[3])
            if x_gap >= space or y_gap >= space:
                continue
            if gate[3] > piece[1]:
                raise ValueError(f"npc at {piece} lies within {space} nm beside or above the gate at {gate}")
            lifts.append([gate[0] - space, gate[2] + space, gate[3] + space])

    # merge lifts that would leave an npc tooth narrower than npc.1, and reach the side when near it
    lifts.sort()
    merged = []
    for lift in lifts:
        if merged and lift[0] - merged[-1][1] < least:
            merged[-1][1] = max(merged[-1][1], lift[1])
            merged[-1][2] = max(merged[-1][2], lift[2])
        else:
            merged.append(list(lift))
    for lift in merged:
        if lift[0] < least:
            lift[0] = 0
        if width - lift[1] < least:
            lift[1] = width
    return [tuple(lift) for lift in merged]


def lift_npc(shapes, width):
    """Shapes with each npc rectangle raised clear of the nfet gates below it (npc.4)

    Only gates that end above npc_bottom less npc.4 need it, and the band stays at
    npc_bottom elsewhere, so it still merges with a neighbour's band at either side.
    """
    lifts = npc_lifts(shapes, width)
    if not lifts:
        return shapes
    least = RULES["npc_width"]
    result = []
    for layer, purpose, xy in shapes:
        if (layer, purpose) != ("npc", "drawing"):
            result.append((layer, purpose, xy))
            continue
        x0, y0, x1, y1 = _box(xy)
        cuts = sorted({x0, x1} | {edge for lift in lifts for edge in lift[:2] if x0 < edge < x1})
        for left, right in zip(cuts, cuts[1:]):
            bottom = y0
            for lift in lifts:
                if lift[0] <= left and right <= lift[1]:
                    bottom = max(bottom, lift[2])
            if y1 - bottom < least:
                raise ValueError(f"npc from x = {left} to {right} is {y1 - bottom} nm tall once lifted, under npc.1")
            result.append((layer, purpose, np.array([[left, bottom], [right, y1]])))
    return result


# well and substrate taps

def _tap_shapes(params):
    shapes = Shapes()
    width = params.get("sites", 1) * SITE
    licon, end = RULES["licon"], RULES["licon_tap_enclosure_end"]
    left = (width - TAP["width"]) // 2
    right = left + TAP["width"]
    if left < KEEPOUT["diff_to_side"]:
        raise ValueError("tap diffusion is inside the side keep-out")
    li_half = RAILS["li1_width"] // 2
    licon_left = (width - licon) // 2

    shapes.add(rect("psdm", 0, TAP["psdm_bottom"], width, TAP["psdm_top"]))
    shapes.add(rect("nsdm", 0, TAP["psdm_top"], width, TAP["nsdm_top"]))

    for net, bottom, top in (("VGND", TAP["ptap_bottom"], TAP["ptap_top"]),
                             ("VPWR", TAP["ntap_bottom"], TAP["ntap_top"])):
        shapes.add(rect("tap", left, bottom, right, top))
        licon_bottom = bottom + end
        shapes.add(rect("licon1", licon_left, licon_bottom, licon_left + licon, licon_bottom + licon))
        if net == "VGND":
            li = rect("li1", licon_left, -li_half, licon_left + licon, licon_bottom + licon + RULES["li1_licon_enclosure_end"], net=net)
        else:
            li = rect("li1", licon_left, licon_bottom - RULES["li1_licon_enclosure_end"], licon_left + licon, HEIGHT + li_half, net=net)
        shapes.add(li)
    area = TAP["width"] * (TAP["ptap_top"] - TAP["ptap_bottom"])
    if area < RULES["tap_min_area_nm2"]:
        raise ValueError(f"tap area {area} nm2 is below Magic's tap-area rule of {RULES['tap_min_area_nm2']} nm2")
    return shapes


tap = _wrap("tap", _tap_shapes, lambda params: (params.get("sites", 1) * SITE, HEIGHT))


# transmission gate

def _tgate_shapes(params):
    """nfet and pfet sharing both diffusion nets, with split poly

    The nfet gate leaves its column on the lower channel track (nrun gives the x
    extent of that run), because a channel licon and the pfet end cap do not both
    fit in one column. The pfet gate rises either to the poly band over the pfets
    (pgate_to = "band") or to a licon above its own diffusion (pgate_to = "contact").
    """
    shapes = Shapes()
    left, right = params["nets"]
    wn, wp = params["wn"], params["wp"]
    n_top = SPLIT["ndiff_top"]
    n_bottom = n_top - wn
    p_bottom = ZONES["pdiff_bottom"]
    p_top = p_bottom + wp
    if n_bottom < ZONES["ndiff_bottom"] or wn < RULES["nfet_min_width"]:
        raise ValueError(f"tgate nfet width {wn} does not fit under the split channel")
    if p_top > SPLIT["pdiff_top"] or wp < RULES["pfet_min_width"]:
        raise ValueError(f"tgate pfet width {wp} does not fit below the band")
    row = dict(x=params["x"], terms=[left, right], gates=["g"])
    contacts, (gate,), diff_right = mos_columns(row)
    diff_left = params["x"]
    if diff_left < KEEPOUT["diff_to_side"]:
        raise ValueError("tgate diffusion is inside the side keep-out")
    length = RULES["gate_length"]
    shapes.add(rect("diff", diff_left, n_bottom, diff_right, n_top))
    shapes.add(rect("diff", diff_left, p_bottom, diff_right, p_top))

    # source and drain contacts, one strap per net
    licon, end, li_end = RULES["licon"], RULES["licon_diff_enclosure_end"], RULES["li1_licon_enclosure_end"]
    n_licon = _licon_stack(max(n_bottom + end, RAILS["li1_width"] // 2 + RULES["li1_space"] + li_end), n_top - end)
    p_licon = _licon_stack(p_bottom + end, p_top - end)
    for x, net in zip(contacts, (left, right)):
        for bottom in n_licon + p_licon:
            shapes.add(rect("licon1", x, bottom, x + licon, bottom + licon))
        width = params.get("strap_widths", {}).get(net, (0, 0))
        strap = shapes.add(rect("li1", x - width[0], n_licon[0] - li_end, x + licon + width[1], p_licon[-1] + licon + li_end, net=net))
        shapes.pin(net, strap)

    # nfet gate and its run on the lower track
    low, high = SPLIT["lower_track"]
    shapes.add(rect("poly", gate, n_bottom - RULES["poly_endcap"], gate + length, high))
    run_left, run_right = params["nrun"]
    shapes.add(rect("poly", min(run_left, gate), low, max(run_right, gate + length), high))

    # pfet gate
    top_end = p_top + RULES["poly_endcap"]
    if params["pgate_to"] == "band":
        top_end = max(top_end, SPLIT["band"][1])
        shapes.add(rect("poly", gate, SPLIT["pfet_gate_bottom"], gate + length, top_end))
    elif params["pgate_to"] == "contact":
        licon_bottom, licon_top = SPLIT["top_licon"]
        if licon_bottom - p_top < RULES["pc_pdiff_space"]:
            raise ValueError("top gate licon is too close to the pfet")
        centre = gate + length // 2
        licon_left = centre - licon // 2
        licon_left -= licon_left % 5
        enclosure, enclosure_end = RULES["licon_poly_enclosure"], RULES["licon_poly_enclosure_end"]
        shapes.add(rect("poly", gate, SPLIT["pfet_gate_bottom"], gate + length, licon_bottom))
        shapes.add(rect("poly", licon_left - enclosure_end, licon_bottom - enclosure,
                        licon_left + licon + enclosure_end, licon_top + enclosure))
        shapes.add(rect("licon1", licon_left, licon_bottom, licon_left + licon, licon_top))
        npc = RULES["npc_enclosure"]
        shapes.add(rect("npc", licon_left - npc, licon_bottom - npc, licon_left + licon + npc, licon_top + npc))
        pad = shapes.add(rect("li1", licon_left - RULES["li1_licon_enclosure_end"], licon_bottom,
                              licon_left + licon + RULES["li1_licon_enclosure_end"], licon_top, net=params["pgate"]))
        shapes.pin(params["pgate"], pad)
    else:
        raise ValueError(f"unknown pfet gate end {params['pgate_to']!r}")
    shapes.gate_x = [gate]
    shapes.contact_x = contacts
    shapes.right = diff_right
    return shapes


tgate = _wrap("tgate", _tgate_shapes, lambda params: (mos_columns(dict(x=params["x"], terms=list(params["nets"]), gates=["g"]))[2], HEIGHT))
