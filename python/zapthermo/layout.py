"""Layout of zapthermo_core, drawn with gdstk from the sizes and nets of its netlist."""

import argparse
import dataclasses
import pathlib

import gdstk

CELL = "zapthermo_core"
PORTS = ["vdd", "vss", "vn1", "vp3", "vbp", "vbpc", "ibias"]

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5), "met3_pin": (70, 16),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "boundary": (235, 4),
}

MODELS = {
    "sky130_fd_pr__nfet_01v8": ("n", False),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", True),
    "sky130_fd_pr__pfet_01v8": ("p", False),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", True),
}

# device geometry, um
SD = 0.5
HEAD = 0.6
ENDCAP = 0.2
GAP = 1.2
IMPLANT = 0.13
LVT = 0.2
CUT = 0.17

# wiring, um
PITCH = 0.6
WIRE = 0.32
SPINE = 0.8
MARGIN = 0.6
ROW_SPACE = 0.45
TAP = 0.5


# Netlist

@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    kind: str
    lvt: bool
    width: float
    length: float


def read_netlist(path, cell=CELL):
    """The transistors of one subcircuit, by instance name; anything else in it is an error."""
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices, inside, found = {}, False, False
    for number, line in enumerate(lines, 1):
        words = line.split("*", 1)[0].split() if not line.lstrip().startswith("*") else []
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside and found:
                raise ValueError(f"line {number}: {cell} is defined twice")
            found |= inside
        elif head == ".ends":
            inside = False
        elif inside:
            device = _device(words, number)
            if device.name in devices:
                raise ValueError(f"line {number}: {device.name} appears twice")
            devices[device.name] = device
    if not found:
        raise ValueError(f"{path} has no subcircuit {cell}")
    if not devices:
        raise ValueError(f"{cell} in {path} holds no transistor")
    return devices


def _device(words, number):
    if not words[0].lower().startswith("x") or len(words) < 8:
        raise ValueError(f"line {number}: not a transistor instance: {' '.join(words)}")
    name, drain, gate, source, body, model = words[:6]
    if model not in MODELS:
        raise ValueError(f"line {number}: unknown model {model}")
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"line {number}: unreadable parameter {word}")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise ValueError(f"line {number}: {key} is not a number: {value}") from None
    if "m" in values and values["m"] != 1:
        raise ValueError(f"line {number}: m= is not drawn; repeat the instance")
    if values.get("nf", 1) != 1:
        raise ValueError(f"line {number}: nf= other than 1 is not drawn")
    for key in ("w", "l"):
        if values.get(key, 0) <= 0:
            raise ValueError(f"line {number}: {name} has no positive {key}")
    kind, lvt = MODELS[model]
    return Device(name.lower(), drain, gate, source, body, kind, lvt, values["w"], values["l"])


# Drawing

def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty {layer} rectangle at {x0}, {y0}")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y, half_width, half_height):
        self.rect("met3_pin", x - half_width, y - half_height, x + half_width, y + half_height)
        number, datatype = LAYERS["met3_label"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


class Frame:
    """Maps a device's own coordinates (u along its fingers, v across) onto the cell, turned or not."""

    def __init__(self, canvas, x, y, turned):
        self.canvas, self.x, self.y, self.turned = canvas, x, y, turned

    def box(self, u0, v0, u1, v1):
        if self.turned:
            return (self.x + v0, self.y + u0, self.x + v1, self.y + u1)
        return (self.x + u0, self.y + v0, self.x + u1, self.y + v1)

    def rect(self, layer, u0, v0, u1, v1):
        self.canvas.rect(layer, *self.box(u0, v0, u1, v1))


@dataclasses.dataclass
class Pin:
    net: str
    box: tuple

    @property
    def x(self):
        return (self.box[0] + self.box[2]) / 2


def _cuts(start, end, pitch, margin):
    """Positions of contact cuts along a strip, centred, at least margin from its ends."""
    room = end - start - 2 * margin
    count = max(1, int((room - CUT) / pitch + 1e-6) + 1)
    first = snap(start + (end - start - (count - 1) * pitch - CUT) / 2)
    return [first + index * pitch for index in range(count)]


def diffusion_contacts(frame, u0, width):
    """Licons, li, mcons and a met1 strip on one source or drain column; returns the strip."""
    licons = _cuts(0, width, 0.34, 0.1)
    for v in licons:
        frame.rect("licon", u0 + 0.165, v, u0 + 0.165 + CUT, v + CUT)
    li0, li1 = licons[0] - 0.08, licons[-1] + CUT + 0.08
    frame.rect("li", u0 + 0.085, li0, u0 + 0.415, li1)
    for v in _cuts(li0, li1, 0.36, 0.08):
        frame.rect("mcon", u0 + 0.165, v, u0 + 0.165 + CUT, v + CUT)
    strip = (u0 + 0.09, li0 + 0.02, u0 + 0.41, li1 - 0.02)
    frame.rect("met1", *strip)
    return strip


def poly_contacts(frame, u0, u1, v):
    """Licons on a gate head from u0 to u1 at v, with npc, li, mcons and met1; returns the met1 pad."""
    licons = _cuts(u0, u1, 0.34, 0.08)
    for u in licons:
        frame.rect("licon", u, v, u + CUT, v + CUT)
    frame.rect("npc", licons[0] - 0.1, v - 0.1, licons[-1] + CUT + 0.1, v + CUT + 0.1)
    li0, li1 = licons[0] - 0.08, licons[-1] + CUT + 0.08
    frame.rect("li", li0, v - 0.08, li1, v + CUT + 0.08)
    for u in _cuts(li0, li1, 0.36, 0.08):
        frame.rect("mcon", u, v, u + CUT, v + CUT)
    pad = (li0, v - 0.075, li1, v + CUT + 0.075)
    frame.rect("met1", *pad)
    return pad


def _transistor(canvas, kind, lvt, x, y, width, length, columns, gates, turned, tied):
    """Fingers of one diffusion island: columns holds the net of each source or drain column,
    gates the net of each finger. Gate heads point to +v. Returns its pins and its outline."""
    if len(columns) != len(gates) + 1:
        raise ValueError("a device needs one more column than fingers")
    frame = Frame(canvas, snap(x), snap(y), turned)
    span = len(gates) * length + len(columns) * SD
    frame.rect("diff", 0, 0, span, width)
    frame.rect("nsdm" if kind == "n" else "psdm", -IMPLANT, -IMPLANT, span + IMPLANT, width + IMPLANT)
    if lvt:
        frame.rect("lvtn", -LVT, -LVT, span + LVT, width + LVT)

    pins = []
    strips = []
    for index, net in enumerate(columns):
        u0 = index * (SD + length)
        strip = diffusion_contacts(frame, u0, width)
        strips.append(strip)
        pins.append(Pin(net, frame.box(*strip)))
    heads = []
    for index, net in enumerate(gates):
        u0 = index * (SD + length) + SD
        frame.rect("poly", u0, -ENDCAP, u0 + length, width + HEAD)
        pad = poly_contacts(frame, u0 + 0.2, u0 + length - 0.2, width + 0.35)
        heads.append(pad)
        pins.append(Pin(net, frame.box(*pad)))

    if tied:
        net = columns[0]
        if set(columns) | set(gates) != {net}:
            raise ValueError("a tied device has one net")
        top = heads[0][3]
        for strip in strips:
            frame.rect("met1", strip[0], strip[3] - 0.1, strip[2], top)
        bar = (strips[0][0], heads[0][1], strips[-1][2], top)
        frame.rect("met1", *bar)
        pins = [Pin(net, frame.box(*bar))] + [pin for pin in pins if pin.net == net][:len(columns)]
    return pins, frame.box(0, -ENDCAP, span, width + HEAD)


def nfet(canvas, x, y, width, length, columns, gates, lvt=False, turned=False, tied=False):
    return _transistor(canvas, "n", lvt, x, y, width, length, columns, gates, turned, tied)


def pfet(canvas, x, y, width, length, columns, gates, lvt=False, turned=False, tied=False):
    return _transistor(canvas, "p", lvt, x, y, width, length, columns, gates, turned, tied)


def span(fingers, length):
    return fingers * length + (fingers + 1) * SD


def tap_ladder(canvas, kind, x0, x1, rungs, posts=()):
    """A substrate or well tap around a stack of bands, with a rung at every band edge.
    rungs lists the lower edge of each rung from bottom to top; posts are upright strips (x, y0, y1)."""
    implant = "psdm" if kind == "p" else "nsdm"
    y0, top = rungs[0], rungs[-1] + TAP
    pieces = [(x0, y0, x0 + TAP, top), (x1 - TAP, y0, x1, top)]
    pieces += [(x0, rung, x1, rung + TAP) for rung in rungs]
    pieces += [(x - TAP / 2, low, x + TAP / 2, high) for x, low, high in posts]
    for left, bottom, right, upper in pieces:
        canvas.rect("tap", left, bottom, right, upper)
        canvas.rect(implant, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, upper + IMPLANT)
        canvas.rect("li", left + 0.085, bottom + 0.085, right - 0.085, upper - 0.085)
        vertical = upper - bottom > right - left
        start, end = (bottom, upper) if vertical else (left, right)
        for along in _cuts(start + 0.6, end - 0.6, 1.0, 0):
            if vertical:
                canvas.rect("licon", left + 0.165, along, left + 0.165 + CUT, along + CUT)
            else:
                canvas.rect("licon", along, bottom + 0.165, along + CUT, bottom + 0.165 + CUT)
    return (x0 + TAP / 2)


def tap_tie(canvas, x, y):
    """mcon, met1 and via from a tap's li up to a met2 track crossing it."""
    canvas.square("mcon", x, y, CUT)
    canvas.square("met1", x, y, WIRE)
    canvas.square("via", x, y, 0.15)


class Wiring:
    """Horizontal met2 tracks, met1 stubs from pins, and vertical met3 lines joining a net's tracks."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.tracks = {}

    def track(self, net, y):
        self.tracks.setdefault((net, snap(y)), [])

    def attach(self, pin, y, net=None):
        if (net or pin.net) != pin.net:
            raise ValueError(f"pin of {pin.net} sent to a track of {net}")
        key = (pin.net, snap(y))
        if key not in self.tracks:
            raise ValueError(f"no track of {pin.net} at {y}")
        x0, y0, x1, y1 = pin.box
        x = snap((x0 + x1) / 2)
        if y - WIRE / 2 < y0 or y + WIRE / 2 > y1:
            low, high = min(y0, y - WIRE / 2), max(y1, y + WIRE / 2)
            self.canvas.rect("met1", x - WIRE / 2, low, x + WIRE / 2, high)
        self.canvas.square("via", x, y, 0.15)
        self.tracks[key].append(x)

    def tie(self, net, x, low, high):
        """Connects every track of net between low and high to a tap under x."""
        for (name, y), stops in self.tracks.items():
            if name == net and low < y < high:
                tap_tie(self.canvas, x, y)
                stops.append(x)

    def join(self, net, x):
        """A met3 line at x through every track of net."""
        ys = sorted(y for name, y in self.tracks if name == net)
        if not ys:
            raise ValueError(f"net {net} has no track")
        low, high = ys[0], max(ys[-1], ys[0] + 1.0)
        self.canvas.rect("met3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        for y in ys:
            self.canvas.square("via2", x, y, 0.2)
            self.canvas.square("met2", x, y, 0.37)
            self.tracks[(net, y)].append(x)
        return low, high

    def draw(self):
        for (net, y), stops in self.tracks.items():
            if len(stops) < 2:
                raise ValueError(f"track of {net} at {y} reaches only {len(stops)} point")
            self.canvas.rect("met2", min(stops) - 0.2, y - WIRE / 2, max(stops) + 0.2, y + WIRE / 2)


class Band:
    """One row of devices with a channel of tracks below it and one above, between two tap rungs."""

    def __init__(self, wiring, rung, below, above, height):
        self.rung = rung
        y = rung + TAP + MARGIN + WIRE / 2
        self.below = {}
        for net in below:
            self.below[net] = y
            wiring.track(net, y)
            y += PITCH
        self.origin = y - PITCH + WIRE / 2 + MARGIN + ENDCAP if below else y + MARGIN
        y = self.origin + height + MARGIN + WIRE / 2
        self.above = {}
        for net in above:
            self.above[net] = y
            wiring.track(net, y)
            y += PITCH
        self.top = y - PITCH + WIRE / 2 + MARGIN if above else y


# Placement of this core

def draw(devices):
    canvas = Canvas(CELL)
    wiring = Wiring(canvas)
    used = set()

    def take(name):
        if name in used:
            raise ValueError(f"{name} is drawn twice")
        if name not in devices:
            raise ValueError(f"{name} is not in the netlist")
        used.add(name)
        return devices[name]

    def fingers(device, count):
        width = snap(device.width / count)
        if abs(width * count / device.width - 1) > 0.005:
            raise ValueError(f"{device.name}: W {device.width} does not split into {count} fingers")
        return width

    spines = ["vdd", "vss", "vbp", "vbpc", "ibias", "vn1", "vp3", "pair_gate", "gate_line", "triode",
              "input_low", "bias_low", "replica_gate", "kick"]
    spine_x = {net: 0.6 + index * SPINE for index, net in enumerate(spines)}
    ring_left = 0.6 + len(spines) * SPINE + 0.6
    left = ring_left + TAP + 1.5
    jumper_x = {}
    nmos_rungs, pmos_rungs, posts = [], [], []

    # ratio-8 pair: 3 x 3 common centroid with a ring of dummies
    pair_units = [["xpair_1", "xpair_2", "xpair_3"],
                  ["xpair_4", "xpair_unit", "xpair_5"],
                  ["xpair_6", "xpair_7", "xpair_8"]]
    pair = [[take(name) for name in row] for row in pair_units]
    unit_fingers = 8
    unit_length = pair[1][1].length
    unit_width = fingers(pair[1][1], unit_fingers)
    if any(device.length != unit_length or device.width != pair[1][1].width for row in pair for device in row):
        raise ValueError("the ratio-8 pair units differ in size")
    dummy_width = 2.0
    edge = span(2, unit_length)
    columns_x = [left, left + edge + GAP]
    for _ in range(2):
        columns_x.append(columns_x[-1] + span(unit_fingers, unit_length) + GAP)
    columns_x.append(columns_x[-1] + span(unit_fingers, unit_length) + GAP)
    pair_right = columns_x[-1] + edge

    def dummy_row(y):
        pins = []
        for index, x in enumerate(columns_x):
            count = 2 if index in (0, 4) else unit_fingers
            found, _ = nfet(canvas, x, y, dummy_width, unit_length, ["vss"] * (count + 1), ["vss"] * count, tied=True)
            pins.append(found[0])
        return pins

    def straps(y0, nets):
        return {net: y0 + 2.0 + 4.0 * index for index, net in enumerate(nets)}

    def unit_row(y, devices_in_row, strap_y):
        for net, track_y in strap_y.items():
            wiring.track(net, track_y)
        head_y = y + unit_width + 0.35 + CUT / 2
        wiring.track("pair_gate", head_y)
        for index, x in enumerate(columns_x):
            if index in (0, 4):
                found, _ = nfet(canvas, x, y, unit_width, unit_length, ["vss"] * 3, ["vss"] * 2, tied=True)
                for strip in found[1:]:
                    wiring.attach(strip, strap_y["vss"])
                continue
            device = devices_in_row[index - 1]
            columns = [device.source if column % 2 == 0 else device.drain for column in range(unit_fingers + 1)]
            found, _ = nfet(canvas, x, y, unit_width, unit_length, columns, [device.gate] * unit_fingers)
            for pin in found:
                wiring.attach(pin, head_y if pin.box[1] > y + unit_width else strap_y[pin.net])

    # A tap rung lies between every two rows of the array, so no diffusion is 15 um from a tap.
    nmos_rungs.append(0.0)
    y = TAP + MARGIN + ENDCAP
    bottom_dummies = dummy_row(y)
    dummy_track = y + dummy_width + 0.35 + CUT / 2
    wiring.track("vss", dummy_track)
    for pin in bottom_dummies:
        wiring.attach(pin, dummy_track)
    y += dummy_width + HEAD
    for row in pair:
        nmos_rungs.append(y + ROW_SPACE)
        y += ROW_SPACE + TAP + ROW_SPACE + ENDCAP
        nets = ["vss"] + sorted({device.source for device in row} | {device.drain for device in row} - {"vss"})
        unit_row(y, row, straps(y, nets))
        y += unit_width + HEAD
    nmos_rungs.append(y + ROW_SPACE)
    y += ROW_SPACE + TAP + ROW_SPACE + ENDCAP
    top_dummies = dummy_row(y)
    dummy_track = y + dummy_width + 0.35 + CUT / 2
    wiring.track("vss", dummy_track)
    for pin in top_dummies:
        wiring.attach(pin, dummy_track)
    y += dummy_width + HEAD + MARGIN
    pair_top = y

    # Vn1 diode, next to the pair
    vn1 = take("xvn1")
    nmos_rungs.append(pair_top)
    vn1_width = fingers(vn1, 4)
    y = pair_top + TAP + MARGIN + ENDCAP
    x = snap(left + (pair_right - left - span(4, vn1.length)) / 2)
    strap_y = {vn1.source: y + 2.0, vn1.drain: y + vn1_width - 2.0}
    for net, track_y in strap_y.items():
        wiring.track(net, track_y)
    head_y = y + vn1_width + 0.35 + CUT / 2
    wiring.track(vn1.gate, head_y)
    columns = [vn1.source if index % 2 == 0 else vn1.drain for index in range(5)]
    found, _ = nfet(canvas, x, y, vn1_width, vn1.length, columns, [vn1.gate] * 4, lvt=vn1.lvt)
    for pin in found:
        wiring.attach(pin, head_y if pin.box[1] > y + vn1_width else strap_y[pin.net])
    band_top = y + vn1_width + HEAD + MARGIN

    # gate, triode and divider units in one row
    order = ["xdivider_top", "xdivider_1", "xgate_1", "xdivider_2", "xtriode", "xdivider_3",
             "xgate_2", "xdivider_4", "xgate_3", "xdivider_5", "xdivider_6"]
    strong = [take(name) for name in order]
    unit = strong[0]
    if any((device.width, device.length, device.lvt) != (unit.width, unit.length, unit.lvt) for device in strong):
        raise ValueError("the gate, triode and divider units differ")
    local = ["divider_1", "divider_2", "divider_3", "divider_4", "divider_5", "gate_2", "gate_3"]
    below = ["vss", "vp3"] + local
    above = ["vss", "replica_gate", "gate_line", "triode", "vp3"] + local
    nmos_rungs.append(band_top)
    band = Band(wiring, band_top, below, above, span(1, unit.length) + 0.0)
    step = unit.width + HEAD + 2.0
    x = left
    for index in range(len(strong) + 2):
        if index:
            posts.append((x - 1.0 - ENDCAP / 2, band.rung, band.top + TAP))
        if index in (0, len(strong) + 1):
            found, _ = nfet(canvas, x, band.origin, unit.width, unit.length, ["vss"] * 2, ["vss"],
                            lvt=unit.lvt, turned=True, tied=True)
            wiring.attach(found[0], band.above["vss"])
        else:
            device = strong[index - 1]
            found, _ = nfet(canvas, x, band.origin, unit.width, unit.length, [device.source, device.drain],
                            [device.gate], lvt=device.lvt, turned=True)
            source, drain, gate = found
            wiring.attach(source, band.below[source.net])
            wiring.attach(drain, band.above[drain.net])
            wiring.attach(gate, band.above[gate.net])
        x += step
    for index, net in enumerate(local):
        jumper_x[net] = x + 1.0 + index * SPINE
    band_top = band.top

    # start-up and NMOS cascodes
    names = ["xstart_sense", "xstart_mirror", "xstart_cascode", "xstart_pair", "xinput_cascode", "xbias_cascode"]
    small = {name: take(name) for name in names}
    below = ["sense_low", "kick", "vss", "vbp", "vbpc", "input_low", "bias_low"]
    above = ["gate_line", "kick", "pair_gate"]
    nmos_rungs.append(band_top)
    counts = {name: 2 if device.width > 4 else 1 for name, device in small.items()}
    height = max(device.width / counts[name] for name, device in small.items()) + HEAD
    band = Band(wiring, band_top, below, above, height)
    x = left
    for name in names:
        device = small[name]
        count = counts[name]
        width = fingers(device, count)
        columns = [device.source if index % 2 == 0 else device.drain for index in range(count + 1)]
        found, _ = nfet(canvas, x, band.origin, width, device.length, columns, [device.gate] * count, lvt=device.lvt)
        for pin in found:
            is_head = pin.box[1] > band.origin + width
            wiring.attach(pin, band.above[pin.net] if is_head else band.below[pin.net])
        x += span(count, device.length) + (2.5 if name == "xstart_cascode" else 1.6)
    band_top = band.top
    nmos_rungs.append(band_top)
    nmos_top = band_top + TAP

    # PMOS cascodes and mirrors, each unit split into two halves in mirrored order
    branches = ["ibias", "replica", "vn1", "gate", "unit", "input"]
    order = branches + branches[::-1]
    pmos_bottom = nmos_top + 3.0
    pmos_rungs.append(pmos_bottom)
    cascodes = {branch: take(f"xcascode_{branch}") for branch in branches}
    mirrors = {branch: take(f"xmirror_{branch}") for branch in branches}
    mids = [cascodes[branch].source for branch in branches]
    outputs = [cascodes[branch].drain for branch in branches]
    cascode_length = cascodes["input"].length
    cascode_width = fingers(cascodes["input"], 2)
    band = Band(wiring, pmos_bottom, outputs, ["vdd", "vbpc"] + mids, cascode_width + HEAD)
    x = left
    step = span(1, cascode_length) + GAP
    for index in range(len(order) + 2):
        if index in (0, len(order) + 1):
            found, _ = pfet(canvas, x, band.origin, cascode_width, cascode_length, ["vdd"] * 2, ["vdd"],
                            lvt=True, tied=True)
            wiring.attach(found[0], band.above["vdd"])
        else:
            device = cascodes[order[index - 1]]
            if fingers(device, 2) != cascode_width or device.length != cascode_length:
                raise ValueError(f"{device.name} differs from the other cascodes")
            found, _ = pfet(canvas, x, band.origin, cascode_width, device.length, [device.source, device.drain],
                            [device.gate], lvt=device.lvt)
            source, drain, gate = found
            wiring.attach(source, band.above[source.net])
            wiring.attach(drain, band.below[drain.net])
            wiring.attach(gate, band.above[gate.net])
        x += step
    cascode_right = x
    band_top = band.top

    pmos_rungs.append(band_top)
    mirror_length = mirrors["input"].length
    mirror_width = fingers(mirrors["input"], 2)
    band = Band(wiring, band_top, ["vdd"] + mids, ["vdd", "vbp"], mirror_width + HEAD)
    x = left
    for index in range(len(order) // 2 + 2):
        if index in (0, len(order) // 2 + 1):
            found, _ = pfet(canvas, x, band.origin, mirror_width, mirror_length, ["vdd"] * 2, ["vdd"],
                            lvt=True, tied=True)
            wiring.attach(found[0], band.above["vdd"])
            x += span(1, mirror_length) + GAP
            continue
        first, second = mirrors[order[2 * index - 2]], mirrors[order[2 * index - 1]]
        for device in (first, second):
            if fingers(device, 2) != mirror_width or device.length != mirror_length or device.source != "vdd":
                raise ValueError(f"{device.name} differs from the other mirror units")
        found, _ = pfet(canvas, x, band.origin, mirror_width, mirror_length,
                        [first.drain, first.source, second.drain], [first.gate, second.gate], lvt=first.lvt)
        for pin in found:
            is_head = pin.box[1] > band.origin + mirror_width
            wiring.attach(pin, band.above[pin.net] if is_head else band.below[pin.net])
        x += span(2, mirror_length) + GAP
    for index, net in enumerate(mids):
        jumper_x[net] = max(x, cascode_right) + 1.0 + index * SPINE
    band_top = band.top

    # cascode bias diode and start-up pull-up
    diode, pull = take("xbias_diode"), take("xstart_pull")
    pmos_rungs.append(band_top)
    band = Band(wiring, band_top, ["vdd", "vbpc", "kick"], ["vbpc", "gate_line"], max(diode.width, pull.width) + HEAD)
    x = left
    for device in (diode, pull):
        found, _ = pfet(canvas, x, band.origin, device.width, device.length, [device.source, device.drain],
                        [device.gate], lvt=device.lvt)
        source, drain, gate = found
        wiring.attach(source, band.below[source.net])
        wiring.attach(drain, band.below[drain.net])
        wiring.attach(gate, band.above[gate.net])
        x += span(1, device.length) + 2.0
    pmos_rungs.append(band.top)

    # bias sink of the cascode gate line, below the pair
    sink = take("xbias_sink")
    sink_width = fingers(sink, unit_fingers)
    sink_rung = -(TAP + MARGIN + ENDCAP + sink_width + HEAD + MARGIN)
    nmos_rungs.insert(0, sink_rung)
    y = sink_rung + TAP + MARGIN + ENDCAP
    strap_y = {sink.source: y + 2.0, sink.drain: y + 6.0}
    for net, track_y in strap_y.items():
        wiring.track(net, track_y)
    head_y = y + sink_width + 0.35 + CUT / 2
    wiring.track(sink.gate, head_y)
    x = columns_x[2] - GAP - edge
    for offset, count in ((0, 2), (edge + GAP, unit_fingers), (edge + 2 * GAP + span(unit_fingers, unit_length), 2)):
        if count == 2:
            found, _ = nfet(canvas, x + offset, y, sink_width, unit_length, ["vss"] * 3, ["vss"] * 2, tied=True)
            for strip in found[1:]:
                wiring.attach(strip, strap_y["vss"])
            continue
        columns = [sink.source if index % 2 == 0 else sink.drain for index in range(count + 1)]
        found, _ = nfet(canvas, x + offset, y, sink_width, sink.length, columns, [sink.gate] * count, lvt=sink.lvt)
        for pin in found:
            wiring.attach(pin, head_y if pin.box[1] > y + sink_width else strap_y[pin.net])

    missing = set(devices) - used
    if missing:
        raise ValueError(f"not placed: {', '.join(sorted(missing))}")

    # taps, wells and wiring
    right = max(jumper_x.values()) + 1.5
    right = max(right, pair_right + 1.5)
    ring_x = tap_ladder(canvas, "p", ring_left, right, nmos_rungs, posts)
    wiring.tie("vss", ring_x, nmos_rungs[0], nmos_rungs[-1] + TAP)
    tap_ladder(canvas, "n", ring_left, right, pmos_rungs)
    wiring.tie("vdd", ring_x, pmos_rungs[0], pmos_rungs[-1] + TAP)
    canvas.rect("nwell", ring_left - 0.2, pmos_rungs[0] - 0.2, right + 0.2, pmos_rungs[-1] + TAP + 0.2)

    for net, x in list(spine_x.items()) + list(jumper_x.items()):
        low, high = wiring.join(net, x)
        if net in PORTS:
            canvas.label(net, x, (low + high) / 2, 0.2, 0.2)
    wiring.draw()
    bottom, top = nmos_rungs[0] - 0.5, pmos_rungs[-1] + TAP + 0.5
    canvas.rect("boundary", 0, bottom, right + 0.5, top)
    return canvas


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=f"circuit/{CELL}.spice")
    parser.add_argument("--out", default=f"build/gds/{CELL}.gds")
    arguments = parser.parse_args()
    canvas = draw(read_netlist(arguments.netlist))
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.library.write_gds(out)
    x0, y0 = canvas.cell.bounding_box()[0]
    x1, y1 = canvas.cell.bounding_box()[1]
    print(f"{out}: {x1 - x0:.1f} um x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
