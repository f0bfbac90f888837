import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT, os.path.join(KLAYOUT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# side of each square lead cap_cmim across a v-i stage's rv (spice/voorman_sense.sp and voorman_return.sp,
# parameter lead); 1.15u is the kit's smallest (mim.a 1.14 um, mim.f 1.30 um2), about 2 ff each; None draws none
LEAD = {"sense": "1.15u", "return": "1.15u"}

# every device size of the core: spice/vi_stage.sp, gain_cell.sp (units=8; ii=2 sense, ii=1 return), cmfb.sp (units=2)
SIZES = {
    "vi_q": {"Nx": 1},                                 # quad: two nx=1 instances a device
    "vi_q2": {"Nx": 2},                                # return quad: an nx=2 and an nx=1 instance a device
    "vi_rv": {"w": "0.5u", "l": "39.6u"},             # two in parallel make one rv half, 276 ohm
    "vi_sink": {"w": "50u", "l": "1u", "ng": "10"},   # 0.5 ma emitter sinks
    "vi_rv_r": {"w": "0.5u", "l": "19.4u"},           # the return cell's rv at twice the current, half the value
    "vi_sink_r": {"w": "100u", "l": "1u", "ng": "20"},  # 1 ma emitter sinks
    "lead_s": {"w": LEAD["sense"], "l": LEAD["sense"]},
    "lead_r": {"w": LEAD["return"], "l": LEAD["return"]},
    "gc_diode_s": {"Nx": 4},                           # sense diodes, two a side of 2 ii emitters
    "gc_diode_r": {"Nx": 2},                           # return diodes, two a side in each half
    "gc_out": {"Nx": 2},                               # output pairs, four a side of units/4 emitters
    "gc_tail": {"w": "160u", "l": "2u", "ng": "8"},   # 8 dac units as two halves, a tap column beside each (lu.b)
    "gc_load": {"w": "160u", "l": "1u", "ng": "8"},   # output loads
    "cm_rs": {"w": "0.5u", "l": "33.3u", "b": "3"},   # 400k sense, 136u in four stripes
    "cm_cf": {"w": "5.8u", "l": "5.8u"},              # feed-forward
    "cm_pair": {"w": "24u", "l": "2u", "ng": "4"},    # error pair, two 6 um fingers a unit
    "cm_tail": {"w": "160u", "l": "2u", "ng": "8"},   # cmfb tail, two dac units a unit
    "cm_diode": {"w": "80u", "l": "1u", "ng": "4"},   # load reference diode, half an output load
    "dummy_q": {"Nx": 2},                              # end dummies of the gain-cell arrays
    "dummy_q1": {"Nx": 1},                             # end dummies of arrays that end in nx=1 devices
    "tap": {"w": "1u", "l": "1u"},                     # ntap1 1 um wide for nbl.a
}

# lu.b: every part of an nmos's n+ active within 20 um of a substrate tie. Each nmos, or a pair of narrow ones, stands
# between ptap columns as tall as its fingers, so every part's tie lies beside it, less than 17 um away; the 38 um
# gain-cell tail is drawn as two halves with a column between them.

L = {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "nwell": (31, 0), "tgo": (44, 0), "m4_label": (50, 25), "m4_pin": (50, 2),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
WIRE = 0.4      # strap width and via pad
PITCH = 2.0     # channel track pitch; 1.6 um between tracks keeps the coupling of ladder nodes small
SUPPLY = 3.0    # vcc and gnd tracks
GAP = 1.5       # between a band and the channel
HI = 0.0        # lower edge of the upper band, set by the channel's height

layout = top = None
drawn = []      # (layer, box, net) of every strap, for the short check
stubs = []      # (x, y, net, band): band "lo" rises on m3, band "hi" comes down on m5
local = {}      # net: [(x, y) of its m3 pads], for nets wired inside one block instead of in the channel


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2, net=None):
    box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(layout.layer(*L[layer])).insert(box)
    if net is not None:
        drawn.append((layer, box, net))


def cut(name, x, y, half=0.095):
    rect(name, x - half, y - half, x + half, y + half)


def pad(layer, x, y, net):
    rect(layer, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2, net)


def terminal(x, y, net, band, m3=True):
    if net in local:
        local[net].append((x, y, m3))
    else:
        stubs.append((x, y, net, band))


def lift(x, y, net, start, band, first_pad=True):
    """via stack from the terminal's metal to the band's stub metal, then the stub."""
    end = "m3" if band == "lo" else "m5"
    for lower, upper in zip(METALS[METALS.index(start):METALS.index(end)], METALS[METALS.index(start) + 1:METALS.index(end) + 1]):
        if lower != start or first_pad:
            pad(lower, x, y, net)
        cut("v" + lower[1], x, y)
        pad(upper, x, y, net)
    if start == end:
        pad(end, x, y, net)
    terminal(x, y, net, band)


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", dict(params))
    if cell is None:
        raise SystemExit(f"no pcell {name}")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
    return cell


def boxes(cell, layer, x, y):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*L[layer]))).merged()
    return sorted((b.left / 1000 + x, b.bottom / 1000 + y, b.right / 1000 + x, b.top / 1000 + y)
                  for b in (polygon.bbox() for polygon in region.each()))


def extent(name, params):
    """bbox of a pcell in its own um, to place it against a band edge."""
    cell = layout.create_cell(name, "SG13_dev", dict(params))
    box = cell.bbox()
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


def slots(size, base):
    """x of the six stubs of a column, far row then near row, so that the collectors of the two rows (the two
    sides of a pair) lie at the column's two ends and every collector's neighbour is a terminal wired inside
    the array: nx=1 (v-i quads, whose emitters stay local) c e b b e c, wider devices (gain-cell outputs, whose
    bases stay local) c b e e b c. An nx=1 device's strips are too short for six, so its terminals jog on
    metal2 to slots 1.2 um apart."""
    if SIZES[size]["Nx"] == 1:
        xs = [-3.0 + 1.2 * index for index in range(6)]
        return {False: (xs[2], xs[1], xs[0]), True: (xs[3], xs[4], xs[5])}    # b, e, c of the far and near row
    pitch = min(1.2, (base[2] - base[0] - 0.5) / 5)
    xs = [base[0] + 0.25 + index * pitch for index in range(6)]
    return {False: (xs[1], xs[2], xs[0]), True: (xs[4], xs[3], xs[5])}


def npn(size, x, y, c, b, e, near):
    """npn13G2 with its origin at (x, y), in the lower band; near: the row next to the channel, whose stubs the
    far row's pass."""
    cell = place("npn13G2", SIZES[size], x, y)
    strips = boxes(cell, "m1", x, y)
    base = min(strips, key=lambda r: r[1])
    collector = max(strips, key=lambda r: r[3])
    xb, xe, xc = (x + slot for slot in slots(size, (base[0] - x, 0, base[2] - x))[near])
    # b: the strip is too close to the emitter for an m2 pad around the via, so the pad hangs below it, and
    # on an nx=1 device runs out to the slot
    vb = min(max(xb, base[0] + 0.2), base[2] - 0.2)
    cut("v1", vb, base[1] + 0.12)
    rect("m2", min(vb, xb) - WIRE / 2, base[1] - 0.18, max(vb, xb) + WIRE / 2, base[1] + 0.22, b)
    cut("v2", xb, base[1] + 0.02)
    pad("m3", xb, base[1] + 0.02, b)
    terminal(xb, base[1] + 0.02, b, "lo")
    if SIZES[size]["Nx"] == 1:
        # e: the emitter plate's metal2 widened out to the slot
        plate = boxes(cell, "m2", x, y)[0]
        rect("m2", min(plate[0], xe - WIRE / 2), y - WIRE / 2, max(plate[2], xe + WIRE / 2), y + WIRE / 2, e)
    lift(xe, y, e, "m2", "lo")
    if SIZES[size]["Nx"] == 1:
        # c: via on the strip, metal2 out to the slot, 0.22 um above the emitter plate
        vc, yc = min(max(xc, collector[0] + 0.225), collector[2] - 0.225), (collector[1] + collector[3]) / 2
        cut("v1", vc, yc)
        rect("m2", min(vc, xc) - WIRE / 2, collector[1] - 0.02, max(vc, xc) + WIRE / 2, collector[1] + 0.42, c)
        cut("v2", xc, collector[1] + 0.2)
        pad("m3", xc, collector[1] + 0.2, c)
        terminal(xc, collector[1] + 0.2, c, "lo")
    else:
        lift(xc, (collector[1] + collector[3]) / 2, c, "m1", "lo")
    return strips


def jumper(net, metal, trunk, exit=None):
    """a net wired inside one block: from each of its m3 pads up to metal, then straight to a trunk at y.
    exit: the first (0) or last (-1) pad also rises to the net's track, for the devices of other blocks."""
    points = local.pop(net)
    if exit is not None:
        stubs.append((points[exit][0], points[exit][1], net, "lo"))
    for x, y, m3 in points:
        if m3:
            cut("v3", x, y)
        pad("m4", x, y, net)
        if metal == "m5":
            cut("v4", x, y)
            pad("m5", x, y, net)
        rect(metal, x - WIRE / 2, min(y, trunk) - WIRE / 2, x + WIRE / 2, max(y, trunk) + WIRE / 2, net)
    xs = [x for x, _, _ in points]
    rect(metal, min(xs) - WIRE / 2, trunk - WIRE / 2, max(xs) + WIRE / 2, trunk + WIRE / 2, net)


def npn_array(x, top_y, rows, pitch_y=8.0, gap=0.6):
    """rows of (size, c, b, e) left to right, far row first; the near row's top lies at top_y. Every column holds
    one size."""
    widths = []
    for column in range(len(rows[0])):
        sizes = {row[column][0] for row in rows}
        if len({SIZES[size]["Nx"] for size in sizes}) != 1:
            raise SystemExit(f"column {column} mixes sizes {sorted(sizes)}")
        own = extent("npn13G2", SIZES[sizes.pop()])
        widths.append(own[2] - own[0])
    box = extent("npn13G2", SIZES[rows[0][0][0]])
    for index, row in enumerate(rows):
        near = index == len(rows) - 1
        y = top_y - box[3] - (len(rows) - 1 - index) * pitch_y
        cx = x
        for (size, c, b, e), width in zip(row, widths):
            own = extent("npn13G2", SIZES[size])
            npn(size, cx - own[0], y, c, b, e, near)
            cx += width + gap
    return cx


def collect(nets, rise=1.0):
    """nets with many collectors in one row of an array: each pad's metal3 stub rises only to a metal4 trunk
    rise um above the row's highest pad (0.9 um apart, one a net), and one stub goes on to the channel, so
    a net gets one long stub in place of one a device."""
    top = max(y for net in nets for _, y, _ in local[net]) + WIRE / 2 + rise
    for index, net in enumerate(nets):
        points, y = local.pop(net), top + index * 0.9
        for x, py, _ in points:
            rect("m3", x - WIRE / 2, py - WIRE / 2, x + WIRE / 2, y + WIRE / 2, net)
            cut("v3", x, y)
        xs = [x for x, _, _ in points]
        rect("m4", min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2, net)
        stubs.append((points[0][0], y, net, "lo"))


def below(nets, depth=1.0):
    """a trunk depth um below the lowest pad of the nets, clear of every row of the array."""
    return min(y for net in nets for _, y, _ in local[net]) - WIRE / 2 - depth


def mos(kind, size, x, band, d, g, s, bulk=None, ref=0.0):
    """hv mos, sources strapped on m1 below, drains on an m2 bar across the middle, gates on a poly bar above.
    Its active starts at x; lower band: the gate bar ends GAP below ref, upper band: the source bar starts GAP above."""
    name = {"n": "nmosHV", "p": "pmosHV"}[kind]
    params = SIZES[size]
    y = ref - GAP - finger(size) - 0.64 if band == "lo" else HI + GAP + 0.9
    cell = place(name, params, x, y)
    strips = boxes(cell, "m1", x, y)
    gates = boxes(cell, "poly", x, y)
    y0, y1 = strips[0][1], strips[0][3]
    right = strips[-1][2]
    xs, xd, xg = strips[0][0] + 0.3, (strips[0][0] + right) / 2, right - 0.3
    # sources: even strips down to an m1 bar
    for strip in strips[0::2]:
        rect("m1", strip[0], y0 - 0.9, strip[2], y0, s)
    rect("m1", strips[0][0], y0 - 0.9, strips[0::2][-1][2], y0 - 0.5, s)
    lift(xs, y0 - 0.7, s, "m1", band)
    # drains: odd strips on an m2 bar
    mid = (y0 + y1) / 2
    for strip in strips[1::2]:
        centre = (strip[0] + strip[2]) / 2
        rect("m1", centre - 0.145, mid - 0.105, centre + 0.145, mid + 0.105)
        cut("v1", centre, mid)
    odd = strips[1::2]
    rect("m2", min(odd[0][0], xd) - 0.1, mid - WIRE / 2, max(odd[-1][2], xd) + 0.1, mid + WIRE / 2, d)
    lift(xd, mid, d, "m2", band)
    # gates: poly bar above the fingers, a contact on each
    rect("poly", gates[0][0], y1 + 0.10, gates[-1][2], y1 + 0.64)
    for gate in gates:
        cut("cont", (gate[0] + gate[2]) / 2, y1 + 0.37, 0.08)
    rect("m1", min(gates[0][0], xg - WIRE / 2), y1 + 0.24, max(gates[-1][2], xg + WIRE / 2), y1 + 0.50, g)
    tgo = boxes(cell, "tgo", x, y)[0]
    rect("tgo", tgo[0], tgo[1], tgo[2], y1 + 1.0)
    lift(xg, y1 + 0.37, g, "m1", band, first_pad=False)
    end = tgo[2]
    if kind == "p":
        well = boxes(cell, "nwell", x, y)[0]
        tx = well[2] + 0.5
        tap = place("ntap1", SIZES["tap"], tx, y0)
        metal = boxes(tap, "m1", tx, y0)[0]
        # one nwell over both, wide enough that the tap's buried layer lies inside the generated one (nbl.a)
        rect("nwell", well[0], min(well[1], y0 - 1.3), tx + 2.3, well[3] + 0.6)
        lift((metal[0] + metal[2]) / 2, (metal[1] + metal[3]) / 2, bulk, "m1", band)
        end = tx + 2.3
    return end + 0.9   # thick oxides of neighbours at least 0.86 apart (tgo.e)


def ptap(x, band, finger, ref=0.0):
    """a ptap column 1 um wide at the height of the fingers of the nmos (finger um) beside it, as mos() places
    them; it rises to gnd from its end next to the channel."""
    y = ref - GAP - finger - 0.64 if band == "lo" else HI + GAP + 0.9
    tap = place("ptap1", {"w": "1u", "l": f"{finger:g}u"}, x, y)
    metal = boxes(tap, "m1", x, y)[0]
    cy = metal[3] - 0.3 if band == "lo" else metal[1] + 0.3
    lift((metal[0] + metal[2]) / 2, cy, "gnd", "m1", band)
    return x + 1.0


def finger(size):
    return float(SIZES[size]["w"][:-1]) / int(SIZES[size]["ng"])


def resistor(kind, size, x, ref, near, far):
    """rsil or rhigh in the upper band, its lower end GAP above ref. near: the lower terminal's net; far: the
    upper one's, which jogs right on m2 to a stub beside the body. A four-stripe rhigh has both ends below."""
    low_box = extent(kind, SIZES[size])
    y = HI + GAP - low_box[1]
    cell = place(kind, SIZES[size], x, y)
    ends = sorted(boxes(cell, "m1", x, y), key=lambda r: (r[1], r[0]))
    if ends[1][1] < ends[0][3]:
        for box, net in zip(sorted(ends), (near, far)):
            cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
            cut("v1", cx, cy)
            lift(cx, cy, net, "m2", "hi")
        return low_box[2] - low_box[0] + x
    low, high = ends
    cx, cy = (low[0] + low[2]) / 2, (low[1] + low[3]) / 2
    cut("v1", cx, cy)
    lift(cx, cy, near, "m2", "hi")
    hx, hy = (high[0] + high[2]) / 2, (high[1] + high[3]) / 2
    jog = hx + 1.55
    cut("v1", hx, hy)
    rect("m2", hx - WIRE / 2, hy - WIRE / 2, jog + WIRE / 2, hy + WIRE / 2, far)
    lift(jog, hy, far, "m2", "hi")
    return jog + WIRE / 2


def cmim(size, x, ref, plate, bottom):
    """cap_cmim in the upper band; the top plate leaves on topmetal1 to the right over a metal5 island,
    the bottom plate through a metal5 tab at the left; both come down on m5."""
    box = extent("cmim", SIZES[size])
    x0, y = x - box[0] + 1.6, HI + GAP - box[1]
    cell = place("cmim", SIZES[size], x0, y)
    m5 = boxes(cell, "m5", x0, y)[0]
    tm = boxes(cell, "tm1", x0, y)[0]
    px = m5[2] + 0.8
    rect("tm1", tm[0], tm[1], px + 2.2, tm[1] + 2.4)
    rect("m5", px, m5[1], px + 2.2, tm[1] + 2.2, plate)
    rect("tv1", px + 0.89, tm[1] + 0.99, px + 1.31, tm[1] + 1.41)
    terminal(px + 1.1, m5[1] + 0.2, plate, "hi")
    rect("m5", m5[0] - 1.6, m5[1], m5[0], m5[1] + 2.0, bottom)
    cut("v4", m5[0] - 1.0, m5[1] + 0.2)
    pad("m4", m5[0] - 1.0, m5[1] + 0.2, bottom)
    terminal(m5[0] - 1.0, m5[1] + 0.2, bottom, "hi", m3=False)
    return px + 2.2


def pack(y0=0.0):
    """m4 tracks, packed from the left edge: a net takes the lowest track that is free over its span.
    gnd runs at the bottom, vcc at the top."""
    spans = {}
    for x, _, net, _ in stubs:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    ends, track = [], {}
    for net in sorted(set(spans) - {"vcc", "gnd"}, key=lambda n: spans[n][0]):
        low, high = spans[net]
        for index, end in enumerate(ends):
            if end < low - WIRE - 0.4:
                ends[index] = high
                track[net] = index
                break
        else:
            ends.append(high)
            track[net] = len(ends) - 1
    centre = {"gnd": y0 + SUPPLY / 2}
    for net, index in track.items():
        centre[net] = y0 + SUPPLY + 0.4 + WIRE / 2 + index * PITCH
    y1 = y0 + SUPPLY + 0.4 + len(ends) * PITCH + SUPPLY / 2
    centre["vcc"] = y1
    return centre, y1 + SUPPLY / 2 + 0.0


def draw_channel(centre):
    """every stub is straight and lands on its net's track with one via."""
    spans = {}
    for x, _, net, _ in stubs:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        width = SUPPLY if net in ("vcc", "gnd") else WIRE
        rect("m4", low - WIRE / 2, centre[net] - width / 2, high + WIRE / 2, centre[net] + width / 2, net)
    for x, y, net, band in stubs:
        layer = "m3" if band == "lo" else "m5"
        ty = centre[net]
        rect(layer, x - WIRE / 2, min(y, ty) - (WIRE / 2 if y < ty else 0), x + WIRE / 2, max(y, ty) + (WIRE / 2 if y > ty else 0), net)
        pad(layer, x, ty, net)
        cut("v3" if band == "lo" else "v4", x, ty)


def check_shorts():
    """No two nets' straps touch or come closer than 0.21 um on one metal."""
    for layer in ("m2", "m3", "m4", "m5"):
        grown = {}
        for each, box, net in drawn:
            if each == layer:
                grown.setdefault(net, db.Region()).insert(box)
        names = sorted(grown)
        grown = {net: grown[net].merged().sized(105) for net in names}
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                overlap = grown[a] & grown[b]
                if not overlap.is_empty():
                    spot = overlap.bbox()
                    raise SystemExit(f"{layer}: {a} and {b} too close at {spot.left / 1000}, {spot.bottom / 1000}")


def label(centre, ports):
    # vbp is a port of the cells that no core device uses: a bare piece of m4 carries its label
    spare = [net for net in ports if net not in centre]
    for index, net in enumerate(spare):
        centre[net] = centre["gnd"] + SUPPLY / 2 + 0.4 + WIRE / 2 + index * PITCH
        rect("m4", -4.0, centre[net] - WIRE / 2, -2.0, centre[net] + WIRE / 2, net)
    for net in ports:
        box = next(box for layer, box, each in drawn if layer == "m4" and each == net and
                   abs((box.top + box.bottom) / 2 - um(centre[net])) < 2)
        x, y = box.left + 200, (box.bottom + box.top) // 2
        top.shapes(layout.layer(*L["m4_label"])).insert(db.Text(net, db.Trans(x, y)))
        top.shapes(layout.layer(*L["m4_pin"])).insert(db.Box(box.left, box.bottom, min(box.right, box.left + 400), box.top))


# ---------------------------------------------------------------- the gyrator

PORTS = "ap an bp bn ip in asp asn bsp bsn isp isn vbn vbp vtail vcm vcc gnd".split()


def vi_stage(x, p, inp, inn, ap, an, cell):
    """quad of eight nx=1 instances, each device's two on point-symmetric places about the array's centre,
    between dummies; rv halves as two parallel stripes each, d a1 b1 b2 a2 d; the lead pair, sinks and rv
    above the channel. cell: "s" or "r", whose rv, sinks and lead it takes."""
    xa, xb, ep, en, mid = p + "xa", p + "xb", p + "ep", p + "en", p + "mid"
    rv, sink, lead = ("vi_rv", "vi_sink", "lead_s") if cell == "s" else ("vi_rv_r", "vi_sink_r", "lead_r")
    d = ("dummy_q1", "gnd", "gnd", "gnd")
    q1, q2 = ("vi_q", an, inp, xa), ("vi_q", ap, inn, xb)     # followers (ya = xa, yb = xb)
    q3, q4 = ("vi_q", xb, xa, ep), ("vi_q", xa, xb, en)      # cross devices
    far = [d, q1, q3, q4, q2, d]
    near = [d, q2, q4, q3, q1, d]
    if cell == "r":
        # three emitters a device as an nx=2 and an nx=1 instance; each column holds one size, and q1, q2
        # (and q3, q4) stay point-symmetric images of each other
        big = lambda q: ("vi_q2",) + q[1:]
        far = [d, big(q1), big(q3), q4, q2, d]
        near = [d, big(q2), big(q4), q3, q1, d]
    # the cross nets stay inside the quad, xa on metal4 and xb on metal5, each on a trunk below the far row
    local[xa], local[xb] = [], []
    lo = npn_array(x, -GAP, [far, near])
    jumper(xa, "m4", below([xa, xb]))
    jumper(xb, "m5", below([xb]) - 1.0)
    hx = x
    for near_net, far_net in (("gnd", "gnd"), (ep, mid), (en, mid), (en, mid), (ep, mid), ("gnd", "gnd")):
        hx = resistor("rsil", rv, hx, 0, near_net, far_net) + 0.6
    if SIZES[lead]["w"]:
        hx = cmim(lead, hx, 0, ep, en) + 1.0
        hx = cmim(lead, hx, 0, en, ep) + 1.0
    hx = ptap(hx + 1.0, "hi", finger(sink)) + 1.5
    hx = mos("n", sink, hx, "hi", ep, "vbn", "gnd") + 1.0
    if cell == "r":
        # the return cell's wide sinks each between two columns
        hx = ptap(hx + 0.5, "hi", finger(sink)) + 1.5
    hx = mos("n", sink, hx, "hi", en, "vbn", "gnd") + 1.0
    hx = ptap(hx, "hi", finger(sink)) + 1.0
    return max(lo, hx) + 2.0


def cmfb(x, p, outp, outn, vcmfb):
    """sense, feed-forward and error pair above the channel, so that the sense midpoint (rhigh ends,
    feed-forward bottom plates, error-pair gate) is wired on metal4 along the band's lower edge and never
    crosses the channel; tail and load diode below it."""
    mid, tcm = p + "mid", p + "tcm"
    local[mid] = []
    hx = x
    for near_net, far_net in (("gnd", "gnd"), (outp, mid), (outn, mid), ("gnd", "gnd")):
        hx = resistor("rhigh", "cm_rs", hx, 0, near_net, far_net) + 1.0
    hx = cmim("cm_cf", hx, 0, outp, mid) + 1.0
    hx = cmim("cm_cf", hx, 0, outn, mid) + 1.0
    hx = ptap(hx, "hi", finger("cm_pair")) + 1.5
    hx = mos("n", "cm_pair", hx, "hi", "vcc", mid, tcm) + 1.0
    hx = mos("n", "cm_pair", hx, "hi", vcmfb, "vcm", tcm) + 1.0
    hx = ptap(hx, "hi", finger("cm_pair")) + 1.0
    jumper(mid, "m4", HI + 0.75)
    lx = ptap(x, "lo", finger("cm_tail")) + 1.5
    lx = mos("n", "cm_tail", lx, "lo", tcm, "vtail", "gnd") + 0.6
    lx = ptap(lx, "lo", finger("cm_tail")) + 1.5
    lx = mos("p", "cm_diode", lx + 0.6, "lo", vcmfb, vcmfb, "vcc", "vcc") + 1.0
    return max(hx, lx) + 2.0


def gain_sense(x, dp, dn, outp, outn, vcmfb):
    """two diodes (nx=4) and four output devices (nx=2) a side between dummies, the p side in the far row and the
    n side in the near row, each mirrored about the array's centre, so that each pair shares its centre line and
    the two diode nodes never run side by side."""
    tail = "s_tail"
    d = ("dummy_q", "gnd", "gnd", "gnd")
    dip, din = ("gc_diode_s", "vcc", "vcc", dp), ("gc_diode_s", "vcc", "vcc", dn)
    op, on = ("gc_out", outp, dp, tail), ("gc_out", outn, dn, tail)
    far = [d, dip, op, op, op, op, dip, d]
    near = [d, din, on, on, on, on, din, d]
    # diode nodes joined inside each row, dp on metal4 below the far row, dn on metal5 between the rows;
    # the collectors of each row on a metal4 trunk above it
    local[dp], local[dn], local[outp], local[outn] = [], [], [], []
    lo = npn_array(x, -GAP, [far, near])
    jumper(dp, "m4", below([dp]), exit=0)
    jumper(dn, "m5", below([dn]), exit=-1)     # the two exits at opposite ends of the array
    collect([outp])
    collect([outn])
    hx = ptap(x, "hi", finger("gc_tail")) + 1.5
    for half in range(2):
        hx = mos("n", "gc_tail", hx, "hi", tail, "vtail", "gnd") + 1.0
        hx = ptap(hx, "hi", finger("gc_tail")) + 1.5
    hx = mos("p", "gc_load", hx + 0.6, "hi", outp, vcmfb, "vcc", "vcc") + 1.0
    hx = mos("p", "gc_load", hx + 0.6, "hi", outn, vcmfb, "vcc", "vcc") + 1.0
    return max(lo, hx) + 2.0


def gain_return(x, dp, dn, out1p, out1n, out2p, out2n, vcmfb1, vcmfb2):
    """both halves in one 2 x 12 array: four diodes (nx=2) a side, four output devices (nx=2) a side in each
    output pair, the p side in the far row and the n side in the near row, every device mirrored about one
    centre line, so the two output pairs are interleaved and matched to each other."""
    t1, t2 = "r_tail1", "r_tail2"
    d = ("dummy_q1", "gnd", "gnd", "gnd")
    dip, din = ("gc_diode_r", "vcc", "vcc", dp), ("gc_diode_r", "vcc", "vcc", dn)
    o1p, o1n = ("gc_out", out1p, dp, t1), ("gc_out", out1n, dn, t1)
    o2p, o2n = ("gc_out", out2p, dp, t2), ("gc_out", out2n, dn, t2)
    far = [d, dip, o1p, o2p, o1p, o2p, dip, dip, o2p, o1p, o2p, o1p, dip, d]
    near = [d, din, o1n, o2n, o1n, o2n, din, din, o2n, o1n, o2n, o1n, din, d]
    local[dp], local[dn], local[out1p], local[out2p], local[out1n], local[out2n] = [], [], [], [], [], []
    lo = npn_array(x, -GAP, [far, near])
    jumper(dp, "m4", below([dp]), exit=0)
    jumper(dn, "m5", below([dn]), exit=-1)     # the two exits at opposite ends of the array
    collect([out1p, out2p])
    collect([out1n, out2n], rise=0.8)
    lo = ptap(lo + 1.0, "lo", finger("gc_tail")) + 1.5
    hx = ptap(x, "hi", finger("gc_tail")) + 1.5
    for half in range(2):
        lo = mos("n", "gc_tail", lo, "lo", t1, "vtail", "gnd", ref=0) + 1.0
        lo = ptap(lo, "lo", finger("gc_tail")) + 1.5
        hx = mos("n", "gc_tail", hx, "hi", t2, "vtail", "gnd") + 1.0
        hx = ptap(hx, "hi", finger("gc_tail")) + 1.5
    hx = mos("p", "gc_load", hx + 0.6, "hi", out1p, vcmfb1, "vcc", "vcc") + 1.0
    hx = mos("p", "gc_load", hx + 0.6, "hi", out1n, vcmfb1, "vcc", "vcc") + 1.0
    hx = mos("p", "gc_load", hx + 0.6, "hi", out2p, vcmfb2, "vcc", "vcc") + 1.0
    hx = mos("p", "gc_load", hx + 0.6, "hi", out2n, vcmfb2, "vcc", "vcc") + 1.0
    return max(lo, hx) + 2.0


def devices():
    """every device below the channel (y < 0) and above it (y > 0), left to right."""
    x = 0.0
    # ordered so that the diode nodes of each gain cell stay short (their capacitance lags the cell's gm),
    # then the ladder nodes
    x = cmfb(x, "s_", "isp", "isn", "s_vcmfb")
    x = vi_stage(x, "a_", "ap", "an", "s_dp", "s_dn", "s")
    x = gain_sense(x, "s_dp", "s_dn", "ip", "in", "s_vcmfb")
    x = vi_stage(x, "b_", "bn", "bp", "s_dp", "s_dn", "s")
    x = vi_stage(x, "r_", "ip", "in", "r_dp", "r_dn", "r")
    x = gain_return(x, "r_dp", "r_dn", "an", "ap", "bp", "bn", "r_vcmfb1", "r_vcmfb2")
    x = cmfb(x, "r1_", "asn", "asp", "r_vcmfb1")
    x = cmfb(x, "r2_", "bsp", "bsn", "r_vcmfb2")
    return x


def build():
    """the devices are placed once to learn the channel's height from the packing, then again with the
    upper band above it."""
    global layout, top, HI
    for height in (None, "placed"):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("gyrator")
        drawn.clear()
        stubs.clear()
        local.clear()
        devices()
        centre, y1 = pack()
        if height is None:
            HI = y1
    draw_channel(centre)
    check_shorts()
    label(centre, PORTS)


def write():
    os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
    path = os.path.join(ROOT, "build", "gyrator.gds")
    top.flatten(True)
    layout.write(path)
    box = top.bbox()
    print(f"wrote {path}: {box.width() / 1000:.1f} um by {box.height() / 1000:.1f} um")
    return path


def picture():
    """doc/gyrator_layout.png, made by this script, without the pcells' text."""
    import klayout.lay as lay
    for index in layout.layer_indexes():
        if layout.get_info(index).layer == 63:
            top.shapes(index).clear()
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(KLAYOUT, "..", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    path = os.path.join(ROOT, "doc", "gyrator_layout.png")
    view.save_image(path, 1600, 340)
    print(f"wrote {path}")


if __name__ == "__main__":
    build()
    write()
    picture()
