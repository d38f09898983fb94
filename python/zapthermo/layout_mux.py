"""Layout of zapthermo_mux, drawn with gdstk from the sizes and nets of its netlist."""

from zapthermo.layout_parts import (GAP, HEAD, ROW_HEIGHT, SPINE, TAP, TAP_CELL, WIRE, Band, Canvas, Placement, Wiring,
                                    climb, kit_cell_view, kit_row, main, nfet, snap, span, tap_ladder)

CELL = "zapthermo_mux"
PORTS = ["vdd", "vss", "vn1", "vp3", "sel_gnd", "sel_vn1", "sel_vp3", "vin"]

# Placement of this mux

# The vn1 and vp3 switches share the vin column of one island. The ground switch has an island of its own,
# with its vss column facing vp3, because a source or drain column has only two gates beside it.
SHARED = ["xvn1", "xvp3"]
GROUND = "xgnd"
DRIVERS = ["xvn1_drive", "xvp3_drive", "xgnd_drive"]

# met3 lines at the left end; the sensor nets are farthest from the gate channel, vss nearest it
SPINES = ["vn1", "vp3", "vin", "vss"]
# Sensor nets take the lanes farthest from the row and vss the nearest, so the gate poly and the gate
# channel above never run beside vn1 or vp3.
BELOW = ["vn1", "vp3", "vin", "vss"]

# the driver row sits this far above the top tap rung, to its VGND rail
ROW_GAP = 0.9
# a select line rises on metal 2 from its pin to this height above the VPWR rail
SELECT_RISE = 0.7


class Mux(Placement):
    def __init__(self, devices):
        super().__init__(devices)
        self.canvas = Canvas(CELL)
        self.wiring = Wiring(self.canvas)
        self.ring_left = 0.6
        self.spine_x = {net: self.ring_left + TAP + 0.7 + index * SPINE for index, net in enumerate(SPINES)}
        self.left = self.spine_x[SPINES[-1]] + 1.2
        self.labels = []

    def draw(self):
        self.switches()
        self.drivers()
        self.check_placed()
        self.finish()
        return self.canvas

    # switch row
    def switches(self):
        first, second = [self.take(name) for name in SHARED]
        ground = self.take(GROUND)

        # One size for the three, so each reading sees the same charge kick and leakage on vin.
        for device in (second, ground):
            if (device.kind, device.lvt, device.width, device.length) != (
                    first.kind, first.lvt, first.width, first.length):
                raise ValueError(f"{device.name} differs from {first.name}")
        if not first.drain == second.drain == ground.drain:
            raise ValueError(f"{first.name}, {second.name} and {ground.name} do not share one drain")
        if first.kind != "n":
            raise ValueError(f"{first.name} is not an nfet")
        self.gates = {device.name: device.gate for device in (first, second, ground)}

        self.rungs = [0.0]
        above = [self.gates[name] for name in SHARED + [GROUND]]
        band = Band(self.wiring, 0.0, BELOW, above, first.width + HEAD)
        self.band = band
        heads = {}

        x = self.left
        pins = nfet(self.canvas, x, band.origin, first.width, first.length,
                    [first.source, first.drain, second.source], [first.gate, second.gate], lvt=first.lvt)
        x += span(2, first.length) + GAP
        pins += nfet(self.canvas, x, band.origin, ground.width, ground.length,
                     [ground.source, ground.drain], [ground.gate], lvt=ground.lvt)
        self.right = x + span(1, ground.length)

        for pin in pins:
            if pin.net in band.above:
                self.head(pin, snap(band.origin) + first.width)
                self.wiring.attach(pin, band.above[pin.net])
                heads[pin.net] = (pin.box[0] + pin.box[2]) / 2
            else:
                self.wiring.attach(pin, band.below[pin.net])
        self.heads = heads
        self.rungs.append(band.top)

    def head(self, pin, top):
        """Widens the poly under a gate contact, because a gate of L 0.15 is narrower than the licon and its
        enclosure of 0.08 on all four sides."""
        middle = snap((pin.box[0] + pin.box[2]) / 2)
        self.canvas.rect("poly", middle - 0.165, top + 0.27, middle + 0.165, top + HEAD)

    # gate drivers
    def drivers(self):
        drivers = [self.take(name) for name in DRIVERS]
        gates = []
        for driver in drivers:
            pins = dict(zip(kit_cell_view(driver.cell)[1], driver.nets))
            if pins.get("A") not in PORTS:
                raise ValueError(f"{driver.name} is not driven from a port")
            gates.append(pins.get("X"))
        if sorted(gates) != sorted(self.gates.values()):
            raise ValueError("the drivers do not drive the switch gates")

        # The row starts so that the first driver's output pad sits over the first gate head.
        tap_width = kit_cell_view(TAP_CELL)[0]
        output = max(kit_cell_view(drivers[0].cell)[2]["X"], key=lambda rect: (rect[2] - rect[0]) * (rect[3] - rect[1]))
        left = self.heads[gates[0]] - tap_width - (output[0] + output[2]) / 2
        y = snap(self.rungs[-1] + TAP + ROW_GAP)
        pads, rails, right = kit_row(self.canvas, left, y, drivers)
        top = y + ROW_HEIGHT + SELECT_RISE

        for pad in pads:
            x = snap((pad.box[0] + pad.box[2]) / 2)
            py = snap((pad.box[1] + pad.box[3]) / 2)
            # The kit's pin pads are too narrow for a via's enclosure.
            self.canvas.square("met1", x, py, WIRE)
            if pad.net in self.heads:
                track = self.band.above[pad.net]
                climb(self.canvas, x, py, track)
                self.wiring.tracks[(pad.net, snap(track))].append(x)
            elif pad.net in PORTS:
                # Selects rise on metal 2, clear of the outputs' metal-3 drops beside them.
                self.canvas.square("via", x, py, 0.15)
                self.canvas.rect("met2", x - 0.13, py - 0.185, x + 0.13, top)
                self.canvas.square("met2", x, top, 0.37)
                self.canvas.square("via2", x, top, 0.2)
                self.canvas.rect("met3", x - 0.2, top - 0.2, x + 0.2, top + 0.5)
                self.labels.append((pad.net, x, top))
            else:
                raise ValueError(f"pin on {pad.net} has nowhere to go")

        # vss leaves the row at its left tap cell and vdd at its right one, away from the select lines
        ground, power = rails
        tap_x = snap(left + tap_width / 2)
        rail_y = snap((ground.box[1] + ground.box[3]) / 2)
        self.wiring.track(ground.net, rail_y)
        self.canvas.square("via", tap_x, rail_y, 0.15)
        self.wiring.tracks[(ground.net, rail_y)].append(tap_x)
        rail_y = snap((power.box[1] + power.box[3]) / 2)
        tap_x = snap(right - tap_width / 2)
        climb(self.canvas, tap_x, rail_y, top)
        self.labels.append((power.net, tap_x, top))

    # taps, spines and labels
    def finish(self):
        canvas, wiring = self.canvas, self.wiring
        right = self.right + 1.5
        ring_x = tap_ladder(canvas, "p", self.ring_left, right, self.rungs)
        wiring.tie("vss", ring_x, self.rungs[0], self.rungs[-1] + TAP)

        for net, x in self.spine_x.items():
            low, high = wiring.join(net, x)
            self.labels.append((net, x, (low + high) / 2))
        for net, x, y in self.labels:
            if net not in PORTS:
                raise ValueError(f"{net} is not a port")
            canvas.label(net, x, y, 0.2, 0.2)
        if sorted(net for net, _, _ in self.labels) != sorted(PORTS):
            raise ValueError("a port is not labelled once")
        wiring.draw()
        (x0, y0), (x1, y1) = canvas.cell.bounding_box()
        canvas.rect("boundary", 0, self.rungs[0] - 0.5, max(right, x1) + 0.5, y1 + 0.5)


def draw(devices):
    return Mux(devices).draw()


if __name__ == "__main__":
    main(CELL, draw, __doc__)
