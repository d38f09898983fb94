"""Layout of zapthermo_core, drawn with gdstk from the sizes and nets of its netlist."""

import argparse
import dataclasses
import pathlib

import gdstk

CELL = "zapthermo_core"
PORTS = ["vdd", "vss", "vn1", "vp3", "vbp", "vbpc", "ibias", "pd"]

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
MARGIN = 0.3
ROW_SPACE = 0.45
TAP = 0.5
# from the top P-tap rung to the N-tap rung of the well
WELL_GAP = 1.0
# met2 beyond a track's outer stops, and between the ends of two nets in one lane
TRACK_END = 0.2
LANE_SPACE = 0.3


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
    gates the net of each finger. Gate heads point to +v. A tied device returns its bar first.
    A column of None is left without contacts, as the inner node of devices in series."""
    if len(columns) != len(gates) + 1:
        raise ValueError("a device needs one more column than fingers")
    frame = Frame(canvas, snap(x), snap(y), turned)
    extent = len(gates) * length + len(columns) * SD
    frame.rect("diff", 0, 0, extent, width)
    frame.rect("nsdm" if kind == "n" else "psdm", -IMPLANT, -IMPLANT, extent + IMPLANT, width + IMPLANT)
    if lvt:
        frame.rect("lvtn", -LVT, -LVT, extent + LVT, width + LVT)

    pins = []
    strips = []
    for index, net in enumerate(columns):
        if net is None:
            continue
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
        pins = [Pin(net, frame.box(*bar))] + pins[:len(strips)]
    return pins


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
    return x0 + TAP / 2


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

    def attach(self, pin, y):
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
        lanes = {}
        for (net, y), stops in self.tracks.items():
            if len(stops) < 2:
                raise ValueError(f"track of {net} at {y} reaches only {len(stops)} point")
            lanes.setdefault(y, []).append((min(stops) - TRACK_END, max(stops) + TRACK_END, net))
        for y, pieces in lanes.items():
            pieces.sort()
            for (_, end, net), (start, _, other) in zip(pieces, pieces[1:]):
                if start - end < LANE_SPACE:
                    raise ValueError(f"tracks of {net} and {other} at {y} overlap")
            for start, end, _ in pieces:
                self.canvas.rect("met2", start, y - WIRE / 2, end, y + WIRE / 2)


def pack(spans):
    """Lanes for tracks given as (start, end, net), greedy by start, so as few as their largest overlap.
    Two tracks share a lane when LANE_SPACE lies between their met2 ends."""
    lanes = []
    for start, end, net in sorted(spans):
        for lane in lanes:
            if lane[0] + 2 * TRACK_END + LANE_SPACE <= start:
                lane[0] = end
                lane[1].append(net)
                break
        else:
            lanes.append([end, [net]])
    return [tuple(nets) for _, nets in lanes]


class Band:
    """One row of devices with a channel of tracks below it and one above, between two tap rungs.
    An entry of a channel is a net or a tuple of nets that share one lane, end to end."""

    def __init__(self, wiring, rung, below, above, height):
        self.rung = rung
        y = rung + TAP + MARGIN + WIRE / 2
        self.below = {}
        for lane in below:
            self.lane(wiring, self.below, lane, y)
            y += PITCH
        self.origin = y - PITCH + WIRE / 2 + MARGIN + ENDCAP if below else y + MARGIN
        y = self.origin + height + MARGIN + WIRE / 2
        self.above = {}
        for lane in above:
            self.lane(wiring, self.above, lane, y)
            y += PITCH
        self.top = y - PITCH + WIRE / 2 + MARGIN if above else y

    @staticmethod
    def lane(wiring, channel, nets, y):
        for net in (nets,) if isinstance(nets, str) else nets:
            if net in channel:
                raise ValueError(f"{net} has two lanes in one channel")
            channel[net] = y
            wiring.track(net, y)


# Placement of this core

# met3 lines over the left end of every band
SPINES = ["vss", "vbp", "vdd", "vbpc", "ibias", "vp3", "pair_gate", "gate_line", "input_low", "replica_gate"]
# nets of the pd switches and start-up, which climb over the right of these strong-inversion columns
SIDE_SPINES = {"kick": 8, "pd_b": 9, "pd": 10}
SIDE_SPINE = 4.2

PAIR = [["xpair_1", "xpair_2", "xpair_3"],
        ["xpair_4", "xpair_unit", "xpair_5"],
        ["xpair_6", "xpair_7", "xpair_8"]]
PAIR_FINGERS = 8
PAIR_DUMMY_WIDTH = 2.0

STRONG_ROW = ["xdivider_top", "xdivider_1", "xgate_1", "xdivider_2", "xtriode", "xdivider_3",
              "xgate_2", "xdivider_4", "xgate_3", "xdivider_5", "xdivider_6"]
STRONG_LOCAL = ["divider_1", "divider_2", "divider_3", "divider_4", "divider_5", "gate_2", "gate_3"]
# Each local net and triode climbs on a met3 jumper over the unit whose drain it is, so a net's track below
# ends where the next one's begins and one lane holds a chain of them.
STRONG_BELOW = ["vss", "vp3"] + STRONG_LOCAL
STRONG_ABOVE = ["replica_gate", "gate_line", "triode", "vp3"] + STRONG_LOCAL
STRONG_JUMPER = 1.8
# room for the upright tap strip between two units
STRONG_GAP = 1.4

# bottom band: start-up at the far end from the Vn1 diode, then the bias sink under the pair's middle column,
# then the pd switches and the NMOS cascodes
STARTUP = ["xstart_sense", "xstart_mirror", "xstart_cascode", "xstart_pair"]
SWITCHES = ["xpd_invert_n", "xpd_pair", "xpd_gate", "xpd_kick", "xinput_cascode", "xbias_cascode"]
BOTTOM_BELOW = ["vss", "sense_low", "bias_low", "vbp", "vbpc", "pd_b", "input_low"]
BOTTOM_ABOVE = ["gate_line", "kick", "pair_gate", "pd"]

# beside the PMOS cascodes, lvt devices first
PMOS_EXTRAS = ["xbias_diode", "xstart_pull", "xstart_enable", "xpd_mirror", "xpd_cascode", "xpd_invert_p"]

# one finger per unit, the mirror input in the middle, the loop's outputs next to it and ibias at the end
BRANCHES = ["replica", "gate", "input", "unit", "vn1", "ibias"]


def columns_of(device, fingers):
    return [device.source if index % 2 == 0 else device.drain for index in range(fingers + 1)]


class Core:
    """The placement. Lanes from packed_lanes() of a first drawing let nets share the lanes of a channel,
    and without them every net has its own."""

    def __init__(self, devices, lanes=None):
        self.devices = devices
        self.lanes = lanes or {}
        self.channels = {}
        self.used = set()
        self.canvas = Canvas(CELL)
        self.wiring = Wiring(self.canvas)
        self.ring_left = 0.6
        self.spine_x = {net: self.ring_left + TAP + 0.7 + index * SPINE for index, net in enumerate(SPINES)}
        self.left = self.ring_left + TAP + 1.5
        self.jumper_x = {}
        self.nmos_rungs, self.pmos_rungs, self.posts = [], [], []

    def take(self, name):
        if name in self.used:
            raise ValueError(f"{name} is drawn twice")
        if name not in self.devices:
            raise ValueError(f"{name} is not in the netlist")
        self.used.add(name)
        return self.devices[name]

    @staticmethod
    def fingers(device, count):
        width = snap(device.width / count)
        if abs(width * count / device.width - 1) > 0.005:
            raise ValueError(f"{device.name}: W {device.width} does not split into {count} fingers")
        return width

    def band(self, name, rung, below, above, height):
        band = Band(self.wiring, rung, self.lanes.get((name, "below"), below), self.lanes.get((name, "above"), above),
                    height)
        self.channels[(name, "below")] = band.below
        self.channels[(name, "above")] = band.above
        return band

    def packed_lanes(self):
        lanes = {}
        for key, channel in self.channels.items():
            spans = []
            for net, y in channel.items():
                stops = self.wiring.tracks[(net, snap(y))]
                spans.append((min(stops), max(stops), net))
            lanes[key] = pack(spans)
        return lanes

    def attach_all(self, pins, top, heads, below):
        """Heads go to the tracks in heads, source and drain columns to those in below."""
        for pin in pins:
            self.wiring.attach(pin, heads[pin.net] if pin.box[1] > top else below[pin.net])

    def draw(self):
        self.pair()
        self.strong_row()
        self.pmos_rows()
        self.bottom()
        missing = set(self.devices) - self.used
        if missing:
            raise ValueError(f"not placed: {', '.join(sorted(missing))}")
        self.finish()
        return self.canvas

    # ratio-8 pair: 3 x 3 common centroid with a ring of dummies
    def pair(self):
        rows = [[self.take(name) for name in row] for row in PAIR]
        unit = rows[1][1]
        if any((device.width, device.length) != (unit.width, unit.length) for row in rows for device in row):
            raise ValueError("the ratio-8 pair units differ in size")
        self.unit_length = unit.length
        self.unit_width = self.fingers(unit, PAIR_FINGERS)
        self.edge = span(2, unit.length)
        self.columns_x = [self.left, self.left + self.edge + GAP]
        for _ in range(3):
            self.columns_x.append(self.columns_x[-1] + span(PAIR_FINGERS, unit.length) + GAP)
        self.pair_right = self.columns_x[-1] + self.edge

        # A tap rung lies between every two rows of the array, so no diffusion is 15 um from a tap.
        self.nmos_rungs.append(0.0)
        y = TAP + MARGIN + ENDCAP
        self.dummy_row(y)
        y += PAIR_DUMMY_WIDTH + HEAD
        for row in rows:
            self.nmos_rungs.append(y + ROW_SPACE)
            y += ROW_SPACE + TAP + ROW_SPACE + ENDCAP
            self.unit_row(y, row)
            top_row = y
            y += self.unit_width + HEAD
        self.vn1(top_row)
        self.nmos_rungs.append(y + ROW_SPACE)
        y += ROW_SPACE + TAP + ROW_SPACE + ENDCAP
        self.dummy_row(y)
        self.band_top = y + PAIR_DUMMY_WIDTH + HEAD + MARGIN

    def dummy_row(self, y):
        track = y + PAIR_DUMMY_WIDTH + 0.35 + CUT / 2
        self.wiring.track("vss", track)
        for index, x in enumerate(self.columns_x):
            count = 2 if index in (0, 4) else PAIR_FINGERS
            pins = nfet(self.canvas, x, y, PAIR_DUMMY_WIDTH, self.unit_length, ["vss"] * (count + 1), ["vss"] * count,
                        tied=True)
            self.wiring.attach(pins[0], track)

    def unit_row(self, y, row):
        nets = ["vss"] + sorted(({device.source for device in row} | {device.drain for device in row}) - {"vss"})
        straps = {net: y + self.unit_width * (2 * index + 1) / (2 * len(nets)) for index, net in enumerate(nets)}
        heads = {"pair_gate": y + self.unit_width + 0.35 + CUT / 2}
        self.row_straps = straps
        for net, track in list(straps.items()) + list(heads.items()):
            self.wiring.track(net, track)
        for index, x in enumerate(self.columns_x):
            if index in (0, 4):
                pins = nfet(self.canvas, x, y, self.unit_width, self.unit_length, ["vss"] * 3, ["vss"] * 2, tied=True)
                for strip in pins[1:]:
                    self.wiring.attach(strip, straps["vss"])
                continue
            device = row[index - 1]
            pins = nfet(self.canvas, x, y, self.unit_width, self.unit_length, columns_of(device, PAIR_FINGERS),
                        [device.gate] * PAIR_FINGERS)
            self.attach_all(pins, y + self.unit_width, heads, straps)

    def series_unit(self, name):
        """The two devices of one strong-inversion unit, upper first; they share one island."""
        upper, lower = self.take(f"{name}_a"), self.take(f"{name}_b")
        if upper.source != lower.drain or upper.gate != lower.gate:
            raise ValueError(f"{name}_a and {name}_b are not one gate's devices in series")
        return upper, lower

    # gate, triode and divider units in one row, turned, with dummies at both ends
    def strong_row(self):
        row = [self.series_unit(name) for name in STRONG_ROW]
        unit = row[0][0]
        if any((device.width, device.length, device.lvt) != (unit.width, unit.length, unit.lvt)
               for pair in row for device in pair):
            raise ValueError("the gate, triode and divider units differ")
        self.nmos_rungs.append(self.band_top)
        band = self.band("strong", self.band_top, STRONG_BELOW, STRONG_ABOVE, span(2, unit.length))
        x = self.left
        columns = []
        for index in range(len(row) + 2):
            columns.append(x)
            if index:
                self.posts.append((x - STRONG_GAP / 2 - ENDCAP / 2, band.rung, band.top + TAP))
            if index in (0, len(row) + 1):
                pins = nfet(self.canvas, x, band.origin, unit.width, unit.length, ["vss"] * 3, ["vss"] * 2,
                            lvt=unit.lvt, turned=True, tied=True)
                self.wiring.attach(pins[0], band.below["vss"])
            else:
                upper, lower = row[index - 1]
                source, drain, *gates = nfet(self.canvas, x, band.origin, unit.width, unit.length,
                                             [lower.source, None, upper.drain], [lower.gate, upper.gate],
                                             lvt=unit.lvt, turned=True)
                self.wiring.attach(source, band.below[source.net])
                self.wiring.attach(drain, band.above[drain.net])
                if drain.net in STRONG_LOCAL + ["triode"]:
                    self.jumper_x[drain.net] = x + STRONG_JUMPER
                for gate in gates:
                    self.wiring.attach(gate, band.above[gate.net])
            x += unit.width + HEAD + STRONG_GAP
        for net, index in SIDE_SPINES.items():
            self.jumper_x[net] = columns[index] + SIDE_SPINE
        self.band_top = band.top
        self.nmos_rungs.append(self.band_top)

    # PMOS cascode and mirror rows
    def pmos_rows(self):
        cascodes = [self.take(f"xcascode_{branch}") for branch in BRANCHES]
        mirrors = [self.take(f"xmirror_{branch}") for branch in BRANCHES]
        mids = [device.source for device in cascodes]
        outputs = [device.drain for device in cascodes]

        extras = [self.take(name) for name in PMOS_EXTRAS]
        self.pmos_rungs.append(self.band_top + TAP + WELL_GAP)
        below = list(dict.fromkeys(outputs + ["vbpc", "kick", "pull_supply", "vbp", "pd_b"]))
        self.pmos_row("cascode", cascodes, self.pmos_rungs[-1], below,
                      ["vdd", "vbpc"] + mids + ["gate_line", "pd", "pd_b"], extras)
        self.pmos_rungs.append(self.band_top)

        # Each midpoint climbs beside its mirror's drain, so the mirrors' channel needs one lane.
        drains = self.pmos_row("mirror", mirrors, self.band_top, mids, ["vdd", "vbp"])
        self.pmos_rungs.append(self.band_top)
        for net in mids:
            self.jumper_x[net] = drains[net] + 0.6

    def pmos_row(self, name, row, rung, below, above, extras=()):
        """One single-finger island per unit, every source on the left, and a tied dummy at each end,
        then any extra devices of their own sizes. Sources go to the channel below when their net has
        a track there, else above. Returns the x of each unit's drain, by net."""
        unit = row[0]
        for device in row:
            if (device.width, device.length, device.lvt) != (unit.width, unit.length, unit.lvt):
                raise ValueError(f"{device.name} differs from {unit.name}")
        band = self.band(name, rung, below, above, max([unit.width] + [device.width for device in extras]) + HEAD)
        x = self.left
        drains = {}
        for index in range(len(row) + 2):
            if index in (0, len(row) + 1):
                pins = pfet(self.canvas, x, band.origin, unit.width, unit.length, ["vdd"] * 2, ["vdd"],
                            lvt=unit.lvt, tied=True)
                self.wiring.attach(pins[0], band.above["vdd"])
            else:
                device = row[index - 1]
                source, drain, gate = pfet(self.canvas, x, band.origin, unit.width, unit.length,
                                           [device.source, device.drain], [device.gate], lvt=device.lvt)
                self.wiring.attach(source, band.below.get(source.net, band.above.get(source.net)))
                self.wiring.attach(drain, band.below[drain.net])
                self.wiring.attach(gate, band.above[gate.net])
                drains[drain.net] = (drain.box[0] + drain.box[2]) / 2
            x += span(1, unit.length) + GAP
        for device in extras:
            x += 2.0 - GAP
            source, drain, gate = pfet(self.canvas, x, band.origin, device.width, device.length,
                                       [device.source, device.drain], [device.gate], lvt=device.lvt)
            self.wiring.attach(source, band.below.get(source.net, band.above.get(source.net)))
            self.wiring.attach(drain, band.below[drain.net])
            self.wiring.attach(gate, band.above[gate.net])
            x += span(1, device.length) + GAP
        self.band_top = band.top
        return drains

    def vn1(self, y):
        """The diode beside the top row of the pair, its sources on the row's vss strap and its drains and gates
        on a short track between the straps, which climbs on a jumper over its last finger."""
        diode = self.take("xvn1")
        width = self.fingers(diode, 4)
        if diode.source != "vss" or diode.gate != diode.drain:
            raise ValueError("xvn1 is not a diode to vss")
        straps = sorted(self.row_straps.values())
        track = (straps[0] + straps[1]) / 2
        self.wiring.track(diode.drain, track)
        x = snap(self.pair_right + GAP)
        pins = nfet(self.canvas, x, y, width, diode.length, columns_of(diode, 4), [diode.gate] * 4, lvt=diode.lvt)
        for pin in pins:
            self.wiring.attach(pin, self.row_straps["vss"] if pin.net == "vss" else track)
        self.jumper_x[diode.drain] = x + span(4, diode.length) - SD - diode.length / 2

    # start-up, bias sink, pd switches and NMOS cascodes under the pair
    def bottom(self):
        startup = [self.take(name) for name in STARTUP]
        switches = [self.take(name) for name in SWITCHES]
        sink = self.take("xbias_sink")
        width = self.fingers(sink, PAIR_FINGERS)

        below = self.lanes.get(("bottom", "below"), BOTTOM_BELOW)
        above = self.lanes.get(("bottom", "above"), BOTTOM_ABOVE)
        rung = snap(-Band(Wiring(None), 0.0, below, above, width + HEAD).top)
        self.nmos_rungs.insert(0, rung)
        band = self.band("bottom", rung, BOTTOM_BELOW, BOTTOM_ABOVE, width + HEAD)
        end = self.small_devices(startup, self.left, band)

        x = self.columns_x[2] - GAP - self.edge
        if end > x:
            raise ValueError("the start-up devices run into the bias sink")
        for count in (2, PAIR_FINGERS, 2):
            if count == 2:
                pins = nfet(self.canvas, x, band.origin, width, sink.length, ["vss"] * 3, ["vss"] * 2, tied=True)
                for strip in pins[1:]:
                    self.wiring.attach(strip, band.below["vss"])
            else:
                pins = nfet(self.canvas, x, band.origin, width, sink.length, columns_of(sink, count),
                            [sink.gate] * count, lvt=sink.lvt)
                self.attach_all(pins, band.origin + width, band.above, band.below)
            x += span(count, sink.length) + GAP
        self.small_devices(switches, x + 0.4, band)

    def small_devices(self, devices, x, band):
        """Devices of up to W 4 as one finger, wider ones as two. A source or drain whose net has no track
        below climbs to the channel above."""
        previous = None
        for device in devices:
            count = 2 if device.width > 4 else 1
            width = self.fingers(device, count)
            # a wider gap where the threshold type changes, for the lvtn spacing
            if previous is not None and previous != device.lvt:
                x += 0.9
            pins = nfet(self.canvas, x, band.origin, width, device.length, columns_of(device, count),
                        [device.gate] * count, lvt=device.lvt)
            for pin in pins:
                head = pin.box[1] > band.origin + width
                channel = band.above if head or pin.net not in band.below else band.below
                self.wiring.attach(pin, channel[pin.net])
            x += span(count, device.length) + 1.6
            previous = device.lvt
        return x

    # taps, well, spines and labels
    def finish(self):
        canvas, wiring = self.canvas, self.wiring
        right = self.canvas.cell.bounding_box()[1][0] + 1.5
        ring_x = tap_ladder(canvas, "p", self.ring_left, right, self.nmos_rungs, self.posts)
        wiring.tie("vss", ring_x, self.nmos_rungs[0], self.nmos_rungs[-1] + TAP)
        tap_ladder(canvas, "n", self.ring_left, right, self.pmos_rungs)
        wiring.tie("vdd", ring_x, self.pmos_rungs[0], self.pmos_rungs[-1] + TAP)
        canvas.rect("nwell", self.ring_left - 0.2, self.pmos_rungs[0] - 0.2, right + 0.2, self.pmos_rungs[-1] + TAP + 0.2)

        for net, x in list(self.spine_x.items()) + list(self.jumper_x.items()):
            low, high = wiring.join(net, x)
            if net in PORTS:
                canvas.label(net, x, (low + high) / 2, 0.2, 0.2)
        wiring.draw()
        canvas.rect("boundary", 0, self.nmos_rungs[0] - 0.5, right + 0.5, self.pmos_rungs[-1] + TAP + 0.5)


def draw(devices):
    """Draws the core twice: the first drawing gives each track's extent, the second packs them into lanes."""
    first = Core(devices)
    first.draw()
    return Core(devices, first.packed_lanes()).draw()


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
