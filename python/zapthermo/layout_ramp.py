"""Layout of zapthermo_ramp, drawn with gdstk from the sizes and nets of its netlist."""

from zapthermo.layout_parts import (GAP, HEAD, SPINE, TAP, WELL_GAP, Band, Canvas, Capacitor, Device, KitCell,
                                    Placement, Wiring, climb, kit_row, main, nfet, pfet, snap, span, tap_ladder)

CELL = "zapthermo_ramp"
PORTS = ["vdd", "vss", "vbp", "vbpc", "fast", "fine", "reset", "ramp"]

# Placement of this ramp

# fine leg first, so that both cascode drains lie under the switches that they feed
PMOS_ROW = ["xfine_mirror", "xfine_cascode", "xfast_mirror", "xfast_cascode"]
PMOS_BELOW = ["fine_mid", "fast_mid"]
PMOS_ABOVE = ["vdd", "vbp", "vbpc", "fine_leg", "fast_leg"]

# the reset switch first, beside the ramp riser, so the reset current takes the shortest way off the ramp
SWITCHES = ["xreset", "xfast_steer", "xfine_steer", "xfast_sink", "xfine_sink"]
# ramp on the top lane below the switches, so its riser crosses no other track
SWITCH_BELOW = ["fast_leg", "fine_leg", "vss", "ramp"]
SWITCH_ABOVE = ["reset_gate", "fast_gate", "fine_gate", "fast_dump", "fine_dump"]
SWITCH_GAP = 1.6
LVT_GAP = 0.9

DRIVERS = ["xfast_on", "xfast_off", "xfine_on", "xfine_off", "xreset_drive"]
DRIVER_INPUTS = ["fast", "fine", "reset"]
# left of the drivers: the vdd and vss risers, then the row
RISER_SPACE = 1.0
# kit pin vias, above VGND (inputs) and below VPWR (outputs), clear of both rails
INPUT_VIA = 0.9
OUTPUT_VIA = 2.0
INPUT_TRACKS = {"fast": -0.8, "fine": -1.4}
RESET_DROP = -0.8

# MIM array: 5 x 2 units at the kit's 1.2 um cap spacing, a narrow dummy strip on every side
COLUMNS = 5
ROWS = 2
CAP_SPACE = 1.2
DUMMY = 2.0
# met3 plate beyond the dummy capm, room for the dummies' vias to the plate
PLATE_EDGE = 1.2
# capm to via3 inside it (capm.4 asks 0.14)
CAP_VIA = 0.3
# capm to met4 inside it, on the dummies and at the stripes' ends
TOP_INSET = 0.2
VIA3_PITCH = 0.8
# the units' met4 stripe, its via3 columns either side of the middle, and the joining bar under the units
STRIPE = 2.0
STRIPE_VIA = 0.4
BAR = 0.6
BAR_OFFSET = 0.3
# via3 from the dummies' met4 down to the plate, outside their capm
TIE_OFFSET = 0.6
# ramp exit: the met4 strap, the gap it needs in the bottom dummy strip, and the met3 landing below the plate
STRAP = 2.0
STRAP_GAP = 2.0
LANDING_SPACE = 0.6
LANDING = 2.0


class Ramp(Placement):
    def __init__(self, devices):
        super().__init__(devices)
        self.canvas = Canvas(CELL)
        self.wiring = Wiring(self.canvas)
        self.ring_left = 0.6
        self.left = self.ring_left + TAP + 1.5
        self.nmos_rungs, self.pmos_rungs = [], []
        self.labels = []
        self.right = 0.0

    def take_kind(self, name, kind):
        device = self.take(name)
        if not isinstance(device, kind):
            raise ValueError(f"{name} is not a {kind.__name__}")
        return device

    def draw(self):
        self.legs()
        self.switches()
        self.drivers()
        self.capacitor()
        self.check_placed()
        self.finish()
        return self.canvas

    # fast and fine legs with their cascodes, one row, one finger each
    def legs(self):
        upper = self.take_kind("xfine_mirror_1", Device)
        lower = self.take_kind("xfine_mirror_2", Device)
        if upper.drain != lower.source or upper.gate != lower.gate or upper.width != lower.width:
            raise ValueError("xfine_mirror_1 and xfine_mirror_2 are not one mirror in series")
        if upper.length != lower.length or upper.lvt != lower.lvt:
            raise ValueError("xfine_mirror_1 and xfine_mirror_2 differ")
        row = {"xfine_mirror": (upper, lower)}
        for name in PMOS_ROW[1:]:
            row[name] = (self.take_kind(name, Device),)
        for parts in row.values():
            for device in parts:
                if device.kind != "p":
                    raise ValueError(f"{device.name} is not a pfet")

        height = max(parts[0].width for parts in row.values()) + HEAD
        self.pmos_rungs.append(0.0)
        band = Band(self.wiring, 0.0, PMOS_BELOW, PMOS_ABOVE, height)
        self.leg_x = {}
        x = self.left
        for name in PMOS_ROW:
            parts = row[name]
            first, last = parts[0], parts[-1]
            columns = [first.source] + [None] * (len(parts) - 1) + [last.drain]
            pins = pfet(self.canvas, x, band.origin, first.width, first.length, columns,
                        [device.gate for device in parts], lvt=first.lvt)
            for pin in pins:
                head = pin.box[1] > band.origin + first.width
                channel = band.above if head or pin.net not in band.below else band.below
                self.wiring.attach(pin, channel[pin.net])
                if pin.net in PMOS_ABOVE[3:] and not head:
                    self.leg_x[pin.net] = snap((pin.box[0] + pin.box[2]) / 2)
            x += span(len(parts), first.length) + GAP
        self.right = max(self.right, x)
        self.pmos_band = band
        self.pmos_rungs.append(band.top)

    # steering, sink and reset switches
    def switches(self):
        devices = [self.take_kind(name, Device) for name in SWITCHES]
        for device in devices:
            if device.kind != "n":
                raise ValueError(f"{device.name} is not an nfet")
        reset, fast_steer, fine_steer = devices[:3]
        if reset.drain != "ramp" or fast_steer.source != "ramp" or fine_steer.source != "ramp":
            raise ValueError("the reset and steering switches do not meet on ramp")

        rung = snap(self.pmos_rungs[-1] + TAP + WELL_GAP)
        self.nmos_rungs.append(rung)
        band = Band(self.wiring, rung, SWITCH_BELOW, SWITCH_ABOVE, max(device.width for device in devices) + HEAD)

        # The switches sit over the cascodes, right of the fine leg's riser and the ramp riser.
        x = snap(self.leg_x["fine_leg"] + 3.0)
        self.ramp_x = snap(x - 1.5)
        previous = None
        for device in devices:
            if previous is not None and previous != device.lvt:
                x += LVT_GAP
            # ramp on the left column of every switch that touches it
            columns = [device.drain, device.source] if device.drain == "ramp" else [device.source, device.drain]
            pins = nfet(self.canvas, x, band.origin, device.width, device.length, columns, [device.gate],
                        lvt=device.lvt)
            for pin in pins:
                head = pin.box[1] > band.origin + device.width
                if head and device.length < 0.5:
                    self.widen_head(pin, band.origin + device.width)
                self.wiring.attach(pin, band.above[pin.net] if head else band.below[pin.net])
            x += span(1, device.length) + SWITCH_GAP
            previous = device.lvt
        self.right = max(self.right, x)
        self.nmos_band = band
        self.nmos_rungs.append(band.top)

    def widen_head(self, pin, top):
        """Poly under the gate contact of an L 0.15 switch, which is narrower than the licon with its
        enclosure."""
        middle = snap((pin.box[0] + pin.box[2]) / 2)
        self.canvas.rect("poly", middle - 0.165, top + 0.27, middle + 0.165, top + HEAD)

    # steering and reset drivers, one kit row right of the n-well, 20 um from any ramp metal
    def drivers(self):
        drivers = [self.take_kind(name, KitCell) for name in DRIVERS]
        outputs = set()
        for driver in drivers:
            if driver.nets[0] not in DRIVER_INPUTS:
                raise ValueError(f"{driver.name} is not driven from a port")
            outputs.add(driver.nets[-1])
        if outputs != set(SWITCH_ABOVE):
            raise ValueError("the drivers do not drive the switch gates")

        ladder_right = self.right + 1.5
        self.vdd_x = snap(ladder_right + 1.5)
        self.vss_x = snap(self.vdd_x + SPINE)
        x = snap(self.vss_x + RISER_SPACE)
        y = snap(self.pmos_band.origin + 2.0)
        pads, rails, _ = kit_row(self.canvas, x, y, drivers)

        for pad in pads:
            middle = snap((pad.box[0] + pad.box[2]) / 2)
            if pad.net in DRIVER_INPUTS:
                via = y + INPUT_VIA
                end = y + INPUT_TRACKS.get(pad.net, RESET_DROP)
            else:
                via = y + OUTPUT_VIA
                end = self.nmos_band.above[pad.net]
            # The kit's pin pads are too narrow for a via, so each gets a met1 tab to a via of its own.
            self.canvas.rect("met1", middle - 0.13, min(pad.box[1], via - 0.16), middle + 0.13,
                             max(pad.box[3], via + 0.16))
            climb(self.canvas, middle, via, end)
            if pad.net in INPUT_TRACKS:
                self.wiring.track(pad.net, end)
                self.wiring.tracks[(pad.net, snap(end))].append(middle)
            elif pad.net in DRIVER_INPUTS:
                self.labels.append((pad.net, middle, end))
            else:
                self.wiring.tracks[(pad.net, snap(end))].append(middle)
        for net in INPUT_TRACKS:
            stops = self.wiring.tracks[(net, snap(y + INPUT_TRACKS[net]))]
            self.labels.append((net, min(stops), y + INPUT_TRACKS[net]))

        for rail in rails:
            level = snap((rail.box[1] + rail.box[3]) / 2)
            self.wiring.track(rail.net, level)
            self.wiring.attach(rail, level)

    # ten MIM units on one met3 plate (vss), top plates joined on met4 (ramp)
    def capacitor(self):
        units = [self.take_kind(f"xcap{index}", Capacitor) for index in range(1, COLUMNS * ROWS + 1)]
        if any((unit.top, unit.bottom, unit.width, unit.length) != ("ramp", "vss", units[0].width, units[0].length)
               for unit in units):
            raise ValueError("the MIM units differ in size or nets")
        width, length = units[0].width, units[0].length

        plate_bottom = snap(self.nmos_rungs[-1] + TAP + LANDING_SPACE + LANDING + 0.8)
        plate_left = self.ring_left
        edge = PLATE_EDGE + DUMMY + CAP_SPACE
        x0, y0 = plate_left + edge, plate_bottom + edge
        x1 = x0 + COLUMNS * width + (COLUMNS - 1) * CAP_SPACE
        y1 = y0 + ROWS * length + (ROWS - 1) * CAP_SPACE
        self.canvas.rect("met3", plate_left, plate_bottom, x1 + edge, y1 + edge)
        # Each unit column gets one met4 stripe over two via3 columns, as the kit's MIM cell draws with a low
        # contact cover, and a met4 bar in the gap under the units joins the stripes. Magic counts met4 over
        # capm as wiring to the met3 plate although the capm shields it, so a full met4 sheet added 0.84 pF of
        # ramp to vss to the extraction.
        for column in range(COLUMNS):
            left = x0 + column * (width + CAP_SPACE)
            middle = snap(left + width / 2)
            for row in range(ROWS):
                bottom = y0 + row * (length + CAP_SPACE)
                self.canvas.rect("capm", left, bottom, left + width, bottom + length)
                for y in via_grid(bottom + CAP_VIA, bottom + length - CAP_VIA):
                    for x in (middle - STRIPE_VIA - 0.1, middle + STRIPE_VIA - 0.1):
                        self.canvas.rect("via3", x, y, x + 0.2, y + 0.2)
            self.canvas.rect("met4", middle - STRIPE / 2, y0 - BAR_OFFSET - BAR, middle + STRIPE / 2, y1 - TOP_INSET)
        first, last = x0 + width / 2, x0 + (COLUMNS - 1) * (width + CAP_SPACE) + width / 2
        self.canvas.rect("met4", first - STRIPE / 2, y0 - BAR_OFFSET - BAR, last + STRIPE / 2, y0 - BAR_OFFSET)

        # Narrow dummy strips keep the outer units' capm edges like the inner ones. The ten units form one
        # capacitor and no ratio depends on them, so a strip of 2 um is enough.
        strap = self.ramp_x
        if not first <= strap <= last:
            raise ValueError("the ramp riser does not land under the MIM array")
        inner, outer = CAP_SPACE, CAP_SPACE + DUMMY
        self.dummy(x0 - outer, y0, x0 - inner, y1, "left")
        self.dummy(x1 + inner, y0, x1 + outer, y1, "right")
        self.dummy(x0 - outer, y1 + inner, x1 + outer, y1 + outer, "up")
        gap = STRAP / 2 + STRAP_GAP
        if strap - gap - (x0 - outer) >= 2 * DUMMY:
            self.dummy(x0 - outer, y0 - outer, strap - gap, y0 - inner, "down")
        self.dummy(strap + gap, y0 - outer, x1 + outer, y0 - inner, "down")

        # ramp strap from the top plates down to a met3 landing under the plate
        landing_top = plate_bottom - LANDING_SPACE
        landing_bottom = landing_top - LANDING
        self.canvas.rect("met4", strap - STRAP / 2, landing_bottom, strap + STRAP / 2, y0 - BAR_OFFSET)
        self.canvas.rect("met3", strap - STRAP / 2, landing_bottom, strap + STRAP / 2, landing_top)
        for dx in (-0.5, 0.5):
            for dy in (-0.5, 0.5):
                self.canvas.square("via3", strap + dx, (landing_top + landing_bottom) / 2 + dy, 0.2)
        self.riser("ramp", strap, self.nmos_band.below["ramp"], landing_bottom + 0.5)
        self.labels.append(("ramp", strap, landing_bottom - 1.0))

        # vss reaches the plate on a riser at the left end of the switch band's vss track
        self.riser("vss", self.left + 0.2, self.nmos_band.below["vss"], plate_bottom + 0.5)
        self.top = y1 + edge

    def plate(self, x0, y0, x1, y1):
        """capm over the met3 plate with a via3 grid to the met4 above."""
        self.canvas.rect("capm", x0, y0, x1, y1)
        for x in via_grid(x0 + CAP_VIA, x1 - CAP_VIA):
            for y in via_grid(y0 + CAP_VIA, y1 - CAP_VIA):
                self.canvas.rect("via3", x, y, x + 0.2, y + 0.2)

    def dummy(self, x0, y0, x1, y1, side):
        """A dummy strip: capm and met4 on vss, tied down to the plate by a via3 row beyond its outer edge."""
        self.plate(x0, y0, x1, y1)
        reach = TIE_OFFSET + 0.2 + 0.1
        left, bottom, right, top = x0 + TOP_INSET, y0 + TOP_INSET, x1 - TOP_INSET, y1 - TOP_INSET
        if side == "left":
            left = x0 - reach
            ties = [(x0 - TIE_OFFSET - 0.2, y) for y in via_grid(y0 + CAP_VIA, y1 - CAP_VIA)]
        elif side == "right":
            right = x1 + reach
            ties = [(x1 + TIE_OFFSET, y) for y in via_grid(y0 + CAP_VIA, y1 - CAP_VIA)]
        elif side == "up":
            top = y1 + reach
            ties = [(x, y1 + TIE_OFFSET) for x in via_grid(x0 + CAP_VIA, x1 - CAP_VIA)]
        else:
            bottom = y0 - reach
            ties = [(x, y0 - TIE_OFFSET - 0.2) for x in via_grid(x0 + CAP_VIA, x1 - CAP_VIA)]
        self.canvas.rect("met4", left, bottom, right, top)
        for x, y in ties:
            self.canvas.rect("via3", x, y, x + 0.2, y + 0.2)

    def riser(self, net, x, track, top):
        """A met3 line from a met2 track of net up to top."""
        self.canvas.square("met2", x, track, 0.37)
        self.canvas.square("via2", x, track, 0.2)
        self.canvas.rect("met3", x - 0.2, track - 0.2, x + 0.2, top)
        self.wiring.tracks[(net, snap(track))].append(x)

    # taps, well, joins and labels
    def finish(self):
        canvas, wiring = self.canvas, self.wiring
        right = self.right + 1.5
        ring_x = tap_ladder(canvas, "n", self.ring_left, right, self.pmos_rungs)
        vdd = self.pmos_band.above["vdd"]
        wiring.tie("vdd", ring_x, vdd - 0.1, vdd + 0.1)
        canvas.rect("nwell", self.ring_left - 0.2, self.pmos_rungs[0] - 0.2, right + 0.2, self.pmos_rungs[-1] + TAP + 0.2)
        tap_ladder(canvas, "p", self.ring_left, right, self.nmos_rungs)
        wiring.tie("vss", ring_x, self.nmos_rungs[0], self.nmos_rungs[-1] + TAP)

        # bias lines at the left end, the supplies between the legs and the drivers, each leg up to its switches
        for index, net in enumerate(["vbp", "vbpc"]):
            low, high = wiring.join(net, self.left + 1.0 + index * SPINE)
            self.labels.append((net, self.left + 1.0 + index * SPINE, (low + high) / 2))
        for net, x in (("vdd", self.vdd_x), ("vss", self.vss_x)):
            low, high = wiring.join(net, x)
            self.labels.append((net, x, (low + high) / 2))
        for net, x in self.leg_x.items():
            wiring.join(net, x + 0.6)

        if sorted(net for net, _, _ in self.labels) != sorted(PORTS):
            raise ValueError("every port needs exactly one label")
        for net, x, y in self.labels:
            canvas.label(net, x, y, 0.2, 0.2)
        wiring.draw()
        (x0, y0), (x1, y1) = canvas.cell.bounding_box()
        canvas.rect("boundary", x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)


def via_grid(start, end):
    """Lower-left corners of via3 cuts at VIA3_PITCH from start to end, centred."""
    count = int((end - start - 0.2) / VIA3_PITCH + 1e-6) + 1
    first = snap(start + (end - start - 0.2 - (count - 1) * VIA3_PITCH) / 2)
    return [snap(first + index * VIA3_PITCH) for index in range(count)]


def draw(devices):
    return Ramp(devices).draw()


if __name__ == "__main__":
    main(CELL, draw, __doc__)
