"""Layout of zapthermo_core, drawn with gdstk from the sizes and nets of its netlist."""

from zapthermo.layout_parts import (CUT, ENDCAP, GAP, HEAD, MARGIN, ROW_SPACE, SD, SPINE, TAP, WELL_GAP, Band, Canvas,
                                    Placement, Wiring, columns_of, main, nfet, pack, pfet, snap, span, tap_ladder)

CELL = "zapthermo_core"
PORTS = ["vdd", "vss", "vn1", "vp3", "vbp", "vbpc", "ibias", "pd"]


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


class Core(Placement):
    """The placement. Lanes from packed_lanes() of a first drawing let nets share the lanes of a channel,
    and without them every net has its own."""

    def __init__(self, devices, lanes=None):
        super().__init__(devices)
        self.lanes = lanes or {}
        self.channels = {}
        self.canvas = Canvas(CELL)
        self.wiring = Wiring(self.canvas)
        self.ring_left = 0.6
        self.spine_x = {net: self.ring_left + TAP + 0.7 + index * SPINE for index, net in enumerate(SPINES)}
        self.left = self.ring_left + TAP + 1.5
        self.jumper_x = {}
        self.nmos_rungs, self.pmos_rungs, self.posts = [], [], []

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
        self.check_placed()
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


if __name__ == "__main__":
    main(CELL, draw, __doc__)
