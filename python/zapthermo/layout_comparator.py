"""Layout of zapthermo_comparator, drawn with gdstk from the sizes and nets of its netlist."""

from zapthermo.layout_parts import (CUT, GAP, HEAD, ROW_HEIGHT, SD, SPINE, TAP, WELL_GAP, Band, Canvas, Frame, KitCell,
                                    Placement, Wiring, climb, kit_row, main, nfet, pfet, snap, span, tap_ladder)

CELL = "zapthermo_comparator"
PORTS = ["vdd", "vss", "ibias", "ramp", "vin", "cmp", "pd"]

SPINES = ["vss", "vdd", "ibias", "pbias", "cascode_gate", "tail", "fold_vin", "fold_ramp", "mirror", "first",
          "second", "vin", "ramp", "pd", "pd_n", "cmp"]

DUMMY = "dummy"
# Ramp and vin units alternate with the ramp side at both ends, so the five ramp units and the four vin units
# share one centroid in the middle of the row.
PAIR = ["xramp_1", "xvin_1", "xramp_2", "xvin_2", "xramp_3", "xvin_3", "xramp_4", "xvin_4", "xramp_5"]
# ABBA, so a linear gradient moves both folding currents alike
SINKS = ["xsink_vin_1", "xsink_ramp_1", "xsink_ramp_2", "xsink_vin_2"]
# One unit a side can't share a centroid, so tied dummies at both ends give each the same neighbours.
CASCODES = ["xcascode_vin", "xcascode_ramp"]
MIRROR = ["xmirror_diode", "xmirror_out"]
# the second stage needs no matching and sits beyond the mirror row's right dummy
SECOND = ["xsecond_1", "xsecond_2"]
BIAS = ["xbias_1", "xbias_2", "xpbias_sink", "xsecond_sink_1", "xsecond_sink_2", "xcascode_diode", "xpd_bias",
        "xpd_second"]
PMOS_BIAS = ["xpbias_diode", "xcascode_source", "xtail_1", "xtail_2", "xpd_first"]
KIT_CELLS = ["xoutput", "xpd_invert"]

# Channels of each band, below and above. Each net has its own lane.
BANDS = {
    "kit": (["vss", "second", "cmp", "pd", "pd_n"], ["vdd"]),
    "bias": (["vss"], ["ibias", "pbias", "second", "cascode_gate", "pd"]),
    "cascode": (["fold_vin", "fold_ramp", "vss"], ["mirror", "first", "cascode_gate"]),
    "sink": (["vss"], ["fold_vin", "fold_ramp", "ibias"]),
    "pair": (["tail"], ["fold_vin", "fold_ramp", "vin", "ramp"]),
    "pmos_bias": (["vdd"], ["pbias", "cascode_gate", "tail", "first", "pd_n"]),
    "mirror": (["vdd"], ["mirror", "first", "second"]),
}

# from the pair's well to the vdd well, n-well spacing for two nets (1.27 um) with room to spare
WELL_SPACE = 2.5
# between two groups of one band
GROUP_GAP = 2.4
# kit row right of the spines
KIT_X = 16.0
# The inverter's output pad is 0.4 um from its input pad, too close for two met3 climbs, so it moves right
# on met1 over the row's end tap cell before climbing.
KIT_JOG = 0.55


class Comparator(Placement):
    def __init__(self, devices):
        super().__init__(devices)
        self.canvas = Canvas(CELL)
        self.wiring = Wiring(self.canvas)
        self.ring_left = 0.6
        self.spine_x = {net: self.ring_left + TAP + 0.7 + index * SPINE for index, net in enumerate(SPINES)}
        self.left = self.ring_left + TAP + 1.5
        self.ptap_rungs, self.tail_rungs, self.vdd_rungs = [], [], []

    def draw(self):
        band = self.kit_band(0.0)
        self.ptap_rungs += [0.0, band.top]
        for place in (self.bias_row, self.cascode_row, self.sink_row):
            band = place(band.top)
            self.ptap_rungs.append(band.top)

        rung = snap(band.top + TAP + WELL_GAP)
        band = self.pair_row(rung)
        self.tail_rungs += [rung, band.top]

        rung = snap(band.top + TAP + WELL_SPACE)
        band = self.pmos_bias_row(rung)
        self.vdd_rungs += [rung, band.top]
        band = self.mirror_row(band.top)
        self.vdd_rungs.append(band.top)

        self.check_placed()
        self.finish()
        return self.canvas

    # checks of the matched groups
    @staticmethod
    def alike(devices, what):
        first = devices[0]
        for device in devices[1:]:
            if (device.width, device.length, device.lvt, device.kind) != (first.width, first.length, first.lvt,
                                                                          first.kind):
                raise ValueError(f"{what}: {device.name} differs in size or type from {first.name}")

    @staticmethod
    def on_body(devices, body):
        for device in devices:
            if device.body != body:
                raise ValueError(f"{device.name} has its body on {device.body}, but it is drawn on {body}")

    def group(self, names, what):
        devices = [self.take(name) for name in names]
        self.alike(devices, what)
        return devices

    # one band of turned single-finger devices
    def row(self, rung, channels, entries):
        """entries holds devices, (DUMMY, size, net) for a tied dummy of a device's size, or a number for
        a gap in um. Each device is one finger of the schematic's W, so the extracted devices fall in the same
        model bins, turned so that its source goes down to the channel below and its drain up."""
        below, above = channels
        islands = [entry for entry in entries if not isinstance(entry, (int, float))]
        height = max(span(1, (entry[1] if isinstance(entry, tuple) else entry).length) for entry in islands)
        band = Band(self.wiring, rung, below, above, height)
        x = self.left
        for entry in entries:
            if isinstance(entry, (int, float)):
                x += entry
                continue
            if isinstance(entry, tuple):
                _, size, net = entry
                draw = nfet if size.kind == "n" else pfet
                pins = draw(self.canvas, x, band.origin, size.width, size.length, [net] * 2, [net], lvt=size.lvt,
                            turned=True, tied=True)
                self.wiring.attach(pins[0], band.below[net])
                x += size.width + HEAD + GAP
                continue
            device = entry
            draw = nfet if device.kind == "n" else pfet
            source, drain, gate = draw(self.canvas, x, band.origin, device.width, device.length,
                                       [device.source, device.drain], [device.gate], lvt=device.lvt, turned=True)
            # too short for a contact between the head's 0.2 um insets
            if device.length < 2 * 0.2 + CUT:
                self.gate_pad(x, band.origin, device)
            self.wiring.attach(source, band.below[source.net])
            self.wiring.attach(drain, band.above[drain.net])
            self.wiring.attach(gate, band.above.get(gate.net, band.below.get(gate.net)))
            x += device.width + HEAD + GAP
        return band

    def gate_pad(self, x, y, device):
        """A short gate is narrower than its one poly contact, so the head gets a poly pad around the contact,
        0.08 um beyond it on every side."""
        frame = Frame(self.canvas, snap(x), snap(y), True)
        middle = SD + device.length / 2
        half = CUT / 2 + 0.08
        frame.rect("poly", middle - half, device.width + HEAD - 2 * half, middle + half, device.width + HEAD)

    def kit_band(self, rung):
        cells = [self.take(name) for name in KIT_CELLS]
        for name, cell in zip(KIT_CELLS, cells):
            if not isinstance(cell, KitCell):
                raise ValueError(f"{name} is not a kit cell")
        below, above = BANDS["kit"]
        band = Band(self.wiring, rung, below, above, ROW_HEIGHT + 0.6)
        y = band.origin + 0.3
        pads, rails, _ = kit_row(self.canvas, KIT_X, y, cells)
        inverter_output = cells[-1].nets[-1]
        for pad in pads:
            x0, y0, x1, y1 = pad.box
            x, level = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
            if pad.net == inverter_output:
                self.canvas.rect("met1", x0, level - 0.16, x + KIT_JOG + 0.16, level + 0.16)
                x = snap(x + KIT_JOG)
            track = band.below[pad.net]
            # The kit's pads are 0.23 um wide, too narrow for a via's met1 enclosure.
            self.canvas.rect("met1", x - 0.14, level - 0.16, x + 0.14, level + 0.16)
            climb(self.canvas, x, level, track)
            self.wiring.tracks[(pad.net, snap(track))].append(x)
        ground, power = rails
        self.wiring.attach(ground, band.below[ground.net])
        self.wiring.attach(power, band.above[power.net])
        return band

    def bias_row(self, rung):
        devices = [self.take(name) for name in BIAS]
        self.on_body(devices, "vss")
        return self.row(rung, BANDS["bias"], devices[:5] + [GROUP_GAP] + devices[5:])

    def cascode_row(self, rung):
        cascodes = self.group(CASCODES, "cascodes")
        self.on_body(cascodes, "vss")
        dummy = (DUMMY, cascodes[0], "vss")
        return self.row(rung, BANDS["cascode"], [dummy] + cascodes + [dummy])

    def sink_row(self, rung):
        sinks = self.group(SINKS, "folding sinks")
        self.on_body(sinks, "vss")
        dummy = (DUMMY, sinks[0], "vss")
        return self.row(rung, BANDS["sink"], [dummy] + sinks + [dummy])

    def pair_row(self, rung):
        units = self.group(PAIR, "input pair")
        for side in ("xramp", "xvin"):
            nets = {(unit.drain, unit.gate, unit.source) for unit in units if unit.name.startswith(side)}
            if len(nets) != 1:
                raise ValueError(f"the {side[1:]} units of the input pair differ in their nets")
        tail = units[0].source
        for unit in units:
            if unit.source != tail:
                raise ValueError(f"{unit.name} is not on the pair's common source {tail}")
        self.on_body(units, tail)
        # end units see a unit's neighbour and the same well edge as the middle ones
        dummy = (DUMMY, units[0], tail)
        return self.row(rung, BANDS["pair"], [dummy] + units + [dummy])

    def pmos_bias_row(self, rung):
        devices = [self.take(name) for name in PMOS_BIAS]
        self.on_body(devices, "vdd")
        return self.row(rung, BANDS["pmos_bias"], devices)

    def mirror_row(self, rung):
        mirror = self.group(MIRROR, "mirror load")
        second = [self.take(name) for name in SECOND]
        self.on_body(mirror + second, "vdd")
        dummy = (DUMMY, mirror[0], "vdd")
        return self.row(rung, BANDS["mirror"], [dummy] + mirror + [dummy, GROUP_GAP - GAP] + second)

    # taps, wells, spines and labels
    def finish(self):
        canvas, wiring = self.canvas, self.wiring
        right = canvas.cell.bounding_box()[1][0] + 1.5
        ring_x = tap_ladder(canvas, "p", self.ring_left, right, self.ptap_rungs)
        wiring.tie("vss", ring_x, self.ptap_rungs[0], self.ptap_rungs[-1] + TAP)
        for net, rungs in (("tail", self.tail_rungs), ("vdd", self.vdd_rungs)):
            tap_ladder(canvas, "n", self.ring_left, right, rungs)
            wiring.tie(net, ring_x, rungs[0], rungs[-1] + TAP)
            canvas.rect("nwell", self.ring_left - 0.2, rungs[0] - 0.2, right + 0.2, rungs[-1] + TAP + 0.2)

        for net, x in self.spine_x.items():
            low, high = wiring.join(net, x)
            if net in PORTS:
                canvas.label(net, x, (low + high) / 2, 0.2, 0.2)
        wiring.draw()
        canvas.rect("boundary", 0, self.ptap_rungs[0] - 0.5, right + 0.5, self.vdd_rungs[-1] + TAP + 0.5)


def draw(devices):
    return Comparator(devices).draw()


if __name__ == "__main__":
    main(CELL, draw, __doc__)
