"""Parts shared by the layout scripts of the four analog blocks: reading a block's netlist, transistors,
kit cells, taps and the met2 and met3 wiring. Each block's own script places them."""

import argparse
import dataclasses
import functools
import os
import pathlib

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5), "met3_pin": (70, 16),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "boundary": (235, 4),
    "via3": (70, 44), "met4": (71, 20), "met4_label": (71, 5), "met4_pin": (71, 16), "capm": (89, 44),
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


@dataclasses.dataclass
class Capacitor:
    """A MIM capacitor; top is the plate on met4 (through capm), bottom the met3 plate."""
    name: str
    top: str
    bottom: str
    width: float
    length: float


@dataclasses.dataclass
class KitCell:
    """An instance of a kit standard cell; nets are in the order of the kit's subcircuit."""
    name: str
    nets: list
    cell: str


CAPACITORS = {"sky130_fd_pr__cap_mim_m3_1"}
KIT_PREFIX = "sky130_fd_sc_hd__"


def read_netlist(path, cell):
    """The transistors, MIM capacitors and kit cells of one subcircuit, by instance name; anything else in it,
    such as a plain capacitor, is an error, because it would not be drawn."""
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
        raise ValueError(f"{cell} in {path} holds no device")
    return devices


def _parameters(name, words, number):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"line {number}: unreadable parameter {word}")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise ValueError(f"line {number}: {key} is not a number: {value}") from None
    if "m" in values and values["m"] != 1:
        raise ValueError(f"line {number}: m= is not drawn; repeat the instance")
    for key in ("w", "l"):
        if values.get(key, 0) <= 0:
            raise ValueError(f"line {number}: {name} has no positive {key}")
    return values


def _device(words, number):
    if not words[0].lower().startswith("x"):
        raise ValueError(f"line {number}: not a drawn device: {' '.join(words)}")
    name = words[0].lower()
    params = [index for index, word in enumerate(words) if "=" in word]
    model = words[(params[0] if params else len(words)) - 1]
    if model.startswith(KIT_PREFIX) and not params:
        return KitCell(name, words[1:-1], model)
    if model in CAPACITORS and len(words) >= 4 and words[3] == model:
        values = _parameters(name, words[4:], number)
        return Capacitor(name, words[1], words[2], values["w"], values["l"])
    if len(words) < 8:
        raise ValueError(f"line {number}: not a drawn device: {' '.join(words)}")
    _, drain, gate, source, body, model = words[:6]
    if model not in MODELS:
        raise ValueError(f"line {number}: unknown model {model}")
    values = _parameters(name, words[6:], number)
    if values.get("nf", 1) != 1:
        raise ValueError(f"line {number}: nf= other than 1 is not drawn")
    kind, lvt = MODELS[model]
    return Device(name, drain, gate, source, body, kind, lvt, values["w"], values["l"])


def columns_of(device, fingers):
    """The net of each source or drain column of a device drawn as fingers, source first."""
    return [device.source if index % 2 == 0 else device.drain for index in range(fingers + 1)]


# Placement

class Placement:
    """Hands out a block's devices by name, each once, and finds any that was never placed."""

    def __init__(self, devices):
        self.devices = devices
        self.used = set()

    def take(self, name):
        if name in self.used:
            raise ValueError(f"{name} is drawn twice")
        if name not in self.devices:
            raise ValueError(f"{name} is not in the netlist")
        self.used.add(name)
        return self.devices[name]

    def check_placed(self):
        missing = set(self.devices) - self.used
        if missing:
            raise ValueError(f"not placed: {', '.join(sorted(missing))}")


def main(cell, draw, description):
    """Command line of a block's script: its netlist in, its GDS out."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--netlist", default=f"circuit/{cell}.spice")
    parser.add_argument("--out", default=f"build/gds/{cell}.gds")
    arguments = parser.parse_args()
    write_gds(draw(read_netlist(arguments.netlist, cell)), arguments.out)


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


# Kit cells

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
TAP_CELL = KIT_PREFIX + "tapvpwrvgnd_1"
ROW_HEIGHT = 2.72
# the kit's rail pins on met1, half their height
RAIL = 0.24


@functools.cache
def _kit_gds():
    return {cell.name: cell for cell in gdstk.read_gds(KIT / "gds" / "sky130_fd_sc_hd.gds").cells}


@functools.cache
def kit_cell_view(name):
    """Width, port order and the li1 rectangles of each signal pin of one kit cell, from the kit's LEF and
    SPICE files."""
    ports = None
    for line in (KIT / "spice" / "sky130_fd_sc_hd.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
    if ports is None:
        raise ValueError(f"the kit has no cell {name}")
    lef = (KIT / "lef" / "sky130_fd_sc_hd.lef").read_text()
    start = lef.index(f"MACRO {name}\n")
    body = lef[start:lef.index(f"END {name}\n", start)]
    width = float(body.split("SIZE", 1)[1].split()[0])
    pins = {}
    for block in body.split("  OBS")[0].split("  PIN ")[1:]:
        pin = block.split()[0]
        layer = None
        for line in block.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"] and layer == "li1":
                pins.setdefault(pin, []).append(tuple(float(word) for word in words[1:5]))
    return width, ports, pins


def kit_row(canvas, x, y, cells):
    """Kit cells abutted in one row from x, a kit tap cell at each end, rails at y (VGND) and y + ROW_HEIGHT
    (VPWR). Each signal pin gets a mcon and a met1 pad, 0.23 um by 0.32 um, on its largest li1 rectangle at
    the point nearest the row's middle, away from the rails. Returns the pads as pins on their instance nets,
    the two rails as pins, and the row's right end. A pad is too small for a via (via.4a, met1 area), so a
    script that climbs from it draws its own met1 tab around the via."""
    library = _kit_gds()
    names = [TAP_CELL] + [cell.cell for cell in cells] + [TAP_CELL]
    pins, start = [], snap(x)
    for index, name in enumerate(names):
        if name not in library:
            raise ValueError(f"the kit's GDS has no cell {name}")
        if name not in {cell.name for cell in canvas.library.cells}:
            for cell in [library[name]] + library[name].dependencies(True):
                if cell.name not in {cell.name for cell in canvas.library.cells}:
                    canvas.library.add(cell)
        canvas.cell.add(gdstk.Reference(library[name], (snap(x), snap(y))))
        width, ports, rects = kit_cell_view(name)
        if 0 < index < len(names) - 1:
            instance = cells[index - 1]
            if len(instance.nets) != len(ports):
                raise ValueError(f"{instance.name} has {len(instance.nets)} nets, {name} {len(ports)} ports")
            for port, net in zip(ports, instance.nets):
                if port in rects:
                    x0, y0, x1, y1 = max(rects[port], key=lambda rect: (rect[2] - rect[0]) * (rect[3] - rect[1]))
                    middle = min(max(ROW_HEIGHT / 2, y0 + CUT / 2), y1 - CUT / 2)
                    cx, cy = snap(x + (x0 + x1) / 2), snap(y + middle)
                    canvas.square("mcon", cx, cy, CUT)
                    pad = (cx - 0.115, cy - 0.16, cx + 0.115, cy + 0.16)
                    canvas.rect("met1", *pad)
                    pins.append(Pin(net, pad))
        x += width
    right = snap(x)
    ground, power = _rail_nets(cells)
    rails = [Pin(ground, (start, y - RAIL, right, y + RAIL)),
             Pin(power, (start, y + ROW_HEIGHT - RAIL, right, y + ROW_HEIGHT + RAIL))]
    return pins, rails, right


def _rail_nets(cells):
    """The one ground and one supply net of a row's cells, taken from their VGND, VNB, VPB and VPWR ports."""
    nets = {}
    for instance in cells:
        _, ports, _ = kit_cell_view(instance.cell)
        for port, net in zip(ports, instance.nets):
            if port in ("VGND", "VNB", "VPB", "VPWR"):
                nets.setdefault("ground" if port in ("VGND", "VNB") else "power", set()).add(net)
    if not cells or any(len(nets.get(key, ())) != 1 for key in ("ground", "power")):
        raise ValueError("the cells of one row need one ground and one supply net")
    return nets["ground"].pop(), nets["power"].pop()


def climb(canvas, x, y, top, size=0.37):
    """A met3 line at x from a met1 pad at y up or down to top: via, met2 and via2 at both ends."""
    canvas.square("via", x, y, 0.15)
    for level in (y, top):
        canvas.square("met2", x, level, size)
        canvas.square("via2", x, level, 0.2)
    low, high = sorted((y, top))
    canvas.rect("met3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)


def write_gds(canvas, out):
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.library.write_gds(out)
    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    print(f"{out}: {x1 - x0:.1f} um x {y1 - y0:.1f} um")
