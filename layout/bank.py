"""Draws the oscillator's 4-bit capacitor bank (cell bank) with the kit's PCells.

usage: $PYTHON_EXE layout/bank.py OUT.gds
"""

import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes some cells, preprocessed, to a fixed file name
# in the temporary folder and deletes it once loaded, so two drawings at once
# (the bank's two faults) could delete each other's file. Each drawing loads
# them in a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="bank_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "Metal3.pin": (30, 2), "TopMetal2.pin": (134, 2),
}

BITS = 4
RING = 0.8
MIM_WIDTH = 4.0            # the schematic's unit, 21 fF
MIM_HEIGHT = 3.5
UNIT_PITCH = MIM_WIDTH + 1.5           # one unit column, 0.3 um between the Metal5 plates
MIM_Y = 9.6                # lower edge of the p side's MIM
PLATE_Y = (8.2, 13.9)      # switch node on Metal5, from the switch's via stack over the unit
RAIL_Y = (9.8, 12.9)       # tank rail on TopMetal2 over the unit row
SWITCH_X = 2.1             # switch Activ in its unit column
FINGER = 10.0              # one unit switch, w=10u ng=1
BAND_Y = [5.9, 6.5, 7.1, 7.7]          # band lines on Metal4 between the switches and the plates
TIE_Y = 14.4
CHANNEL_Y = 15.9           # first channel line on Metal2, then 0.6 um pitch
CHANNEL = ["vss", "mid0", "mid1", "mid2", "mid3"]
RESISTOR_Y = 19.4          # rppd origin, terminals at the lower end
BUS = ["vss", "band0", "band1", "band2", "band3", "mid0", "mid1", "mid2", "mid3"]
BUS_X = ((1 << BITS) - 1) * UNIT_PITCH + 1.0    # first bus line, beside the last unit
CONTROL_X = BUS_X + 7.0
CONTROL_Y = [-5.6, -2.8, 0.0, 2.8]
RING_BOX = (-4.0, -46.5, CONTROL_X + 10.0, 46.5)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("bank")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2, trans=db.DTrans()):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(trans)
        self.top.shapes(self.index[layer]).insert(shape)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name}")
            self.pcells[key] = cell.cell_index()
        return self.pcells[key]

    def place(self, name, x, y, trans=db.DTrans(), **params):
        placement = trans * db.DTrans(db.DVector(x, y))
        self.top.insert(db.DCellInstArray(self.pcell(name, **params), placement))

    def label(self, layer, text, x, y, size=0.3):
        pin = layer + ".pin"
        self.box(pin, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.top.shapes(self.index[pin]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(path)


def via1(d, x, y, trans=db.DTrans()):
    d.place("via_stack", x, y, trans, b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)


def via2(d, x, y, trans=db.DTrans()):
    d.place("via_stack", x, y, trans, b_layer="Metal2", t_layer="Metal3", vn_columns=1, vn_rows=1)


def via3(d, x, y, trans=db.DTrans()):
    d.place("via_stack", x, y, trans, b_layer="Metal3", t_layer="Metal4", vn_columns=1, vn_rows=1)


def channel_y(net):
    return CHANNEL_Y + 0.6 * CHANNEL.index(net)


def bit_of_unit():
    units = []
    for bit in reversed(range(BITS)):
        units += [bit] * (1 << bit)
    return units


# UNIT COLUMN
def unit(d, x, bit, trans):
    d.place("cmim", x + 0.75, MIM_Y, trans, w=f"{MIM_WIDTH:g}u", l=f"{MIM_HEIGHT:g}u")
    centre = x + UNIT_PITCH / 2
    d.box("TopVia2", centre - 0.45, MIM_Y + 1.3, centre + 0.45, MIM_Y + 2.2, trans)

    # substrate tie
    d.place("ptap1", x + 1.5, TIE_Y, trans, w="0.78u", l="0.78u")
    d.box("Metal1", x + 1.81, TIE_Y + 0.5, x + 1.97, channel_y("vss"), trans)
    via1(d, x + 1.89, channel_y("vss"), trans)

    # bias resistor
    # The tap climbs to the resistor on Metal5, far above the substrate, to keep
    # the switch node's off capacitance low.
    d.place("rppd", x + 0.3, RESISTOR_Y, trans, w="0.5u", l="24u", b="3")
    tap = RESISTOR_Y - 0.28
    d.box("Metal5", x + 0.35, PLATE_Y[1] - 0.1, x + 0.75, tap + 0.2, trans)
    d.place("via_stack", x + 0.55, tap, trans, b_layer="Metal1", t_layer="Metal5", vn_columns=1, vn_rows=1)
    for layer in ("Metal2", "Metal3", "Metal4"):
        pad(d, layer, x + 0.55, tap, trans)
    mid = f"mid{bit}"
    d.box("Metal1", x + 2.51, channel_y(mid), x + 2.67, RESISTOR_Y - 0.2, trans)
    via1(d, x + 2.59, channel_y(mid), trans)


# SWITCH
def switch(d, x, bit):
    left = x + SWITCH_X
    d.place("nmos", left, -FINGER / 2, w=f"{FINGER:g}u", l="0.13u", ng="1")
    centre = left + 0.405
    top = FINGER / 2
    # The sn half is the sp half turned about the finger's centre.
    for trans in (db.DTrans(), db.DTrans(2, False, db.DVector(2 * centre, 0))):
        d.box("Metal1", left + 0.07, top, left + 0.23, 8.9, trans)
        d.place("via_stack", left + 0.15, 8.6, trans, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)

        # gate contact beside the finger's end
        d.box("GatPoly", left + 0.34, top + 0.12, left + 0.9, top + 0.52, trans)
        d.box("Cont", left + 0.67, top + 0.25, left + 0.83, top + 0.41, trans)
        d.box("Metal1", left + 0.62, top + 0.2, left + 0.88, top + 0.46, trans)
        riser = left + 0.75
        d.box("Metal1", riser - 0.08, top + 0.2, riser + 0.08, BAND_Y[bit] + 0.1, trans)
        d.place("via_stack", riser, BAND_Y[bit], trans, b_layer="Metal1", t_layer="Metal4", vn_columns=1, vn_rows=1)
        for layer in ("Metal2", "Metal3"):
            pad(d, layer, riser, BAND_Y[bit], trans)
    return left


def pad(d, layer, x, y, trans=db.DTrans()):
    d.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2, trans)


# BUS AND CONTROL
def bus_x(net):
    return BUS_X + 0.6 * BUS.index(net)


def control(d, x, y, bit):
    band, mid = f"band{bit}", f"mid{bit}"

    # inverter
    d.place("pmos", x, y + 0.5, w="0.5u", l="0.13u", ng="1")
    d.box("GatPoly", x + 0.255, y + 1.1, x + 0.555, y + 1.55)
    d.box("Cont", x + 0.325, y + 1.3, x + 0.485, y + 1.46)
    d.place("nmos", x + 2.2, y + 0.5, w="0.3u", l="0.13u", ng="1")
    d.box("GatPoly", x + 2.455, y + 0.9, x + 2.755, y + 1.55)
    d.box("Cont", x + 2.525, y + 1.3, x + 2.685, y + 1.46)
    d.box("Metal1", x + 0.275, y + 1.25, x + 2.735, y + 1.51)
    via1(d, x + 1.4, y + 1.38)
    d.box("Metal2", bus_x(band), y + 1.23, x + 5.905, y + 1.53)
    via2(d, bus_x(band), y + 1.38)

    # pass device, gate from the inverter's drains
    d.place("nmos", x + 4.0, y + 0.5, w="0.5u", l="0.13u", ng="1")
    d.box("GatPoly", x + 4.255, y - 0.05, x + 4.555, y + 0.40)
    d.box("Cont", x + 4.325, y + 0.08, x + 4.485, y + 0.24)
    d.box("Metal1", x + 0.58, y + 0.03, x + 4.535, y + 0.29)
    d.box("Metal1", x + 0.58, y + 0.03, x + 0.74, y + 0.5)
    d.box("Metal1", x + 2.27, y + 0.03, x + 2.43, y + 0.5)
    d.box("Metal1", x + 4.58, y + 1.0, x + 4.74, y + 2.05)
    via1(d, x + 4.66, y + 1.9)
    d.box("Metal2", bus_x(mid), y + 1.75, x + 4.66, y + 2.05)
    via2(d, bus_x(mid), y + 1.9)

    # pull-down of mid, gate from band
    d.place("nmos", x + 5.4, y + 0.5, w="0.3u", l="0.13u", ng="1")
    d.box("GatPoly", x + 5.655, y - 0.05, x + 5.955, y + 0.40)
    d.box("Cont", x + 5.725, y + 0.08, x + 5.885, y + 0.24)
    d.box("Metal1", x + 5.655, y + 0.0, x + 5.955, y + 0.31)
    via1(d, x + 5.805, y + 0.16)
    d.box("Metal2", x + 5.705, y + 0.06, x + 5.905, y + 1.53)
    d.box("Metal1", x + 5.47, y + 0.8, x + 5.63, y + 1.86)
    d.box("Metal1", x + 4.58, y + 1.6, x + 5.63, y + 1.86)
    d.box("Metal1", x + 5.98, y + 0.5, x + 6.65, y + 0.8)

    # rails
    d.box("Metal1", x + 2.715, y + 0.5, x + 3.005, y + 0.85)
    for rail in (0.15, 2.86, 4.15, 6.5):
        d.place("via_stack", x + rail, y + 0.65, b_layer="Metal1", t_layer="Metal3", vn_columns=1, vn_rows=1)
        pad(d, "Metal2", x + rail, y + 0.65)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    d = Drawing()
    units = bit_of_unit()
    width = UNIT_PITCH * len(units)

    # The tank rails leave at the left end, toward the core and coil. The band
    # lines, vmid and the supplies come in at the right end, away from the tank.

    # UNIT ROWS, p side above the axis and n side mirrored below
    for side, trans in (("p", db.DTrans()), ("n", db.DTrans(db.DTrans.M0))):
        for index, bit in enumerate(units):
            unit(d, UNIT_PITCH * index, bit, trans)
        start = 0.0
        for bit in reversed(range(BITS)):
            end = start + UNIT_PITCH * (1 << bit)
            d.box("Metal5", start + 0.15, PLATE_Y[0], end - 0.15, PLATE_Y[1], trans)
            start = end
        d.box("TopMetal2", -6.0, RAIL_Y[0], width, RAIL_Y[1], trans)

    # SWITCHES, one under each unit
    risers = {}
    for index, bit in enumerate(units):
        risers.setdefault(bit, switch(d, UNIT_PITCH * index, bit))

    # CHANNELS, BAND LINES AND BUS
    reach = channel_y(CHANNEL[-1]) + 0.3
    for net in BUS:
        bx = bus_x(net)
        d.box("Metal3", bx - 0.15, -reach, bx + 0.15, reach)
    for trans in (db.DTrans(), db.DTrans(db.DTrans.M0)):
        for net in CHANNEL:
            bx, y = bus_x(net), channel_y(net)
            left = RING_BOX[0] + 0.4 if net == "vss" else 0.0
            d.box("Metal2", left, y - 0.15, bx + 0.15, y + 0.15, trans)
            via2(d, bx, y, trans)
            if net == "vss":
                via1(d, left + 0.2, y, trans)
        for bit in range(BITS):
            bx, y = bus_x(f"band{bit}"), BAND_Y[bit]
            d.box("Metal4", risers[bit] - 0.2, y - 0.15, bx + 0.15, y + 0.15, trans)
            via3(d, bx, y, trans)

    # CONTROL
    for bit in range(BITS):
        control(d, CONTROL_X, CONTROL_Y[bit], bit)
    rails = {"vdd": CONTROL_X + 0.15, "vss": CONTROL_X + 2.86, "vmid": CONTROL_X + 4.15, "vss2": CONTROL_X + 6.5}
    low, high = CONTROL_Y[0] - 1.0, CONTROL_Y[-1] + 4.0
    for net, rx in rails.items():
        d.box("Metal3", rx - 0.15, low, rx + 0.15, high)
    d.box("NWell", CONTROL_X - 0.6, CONTROL_Y[0] + 0.1, CONTROL_X + 1.3, high)
    tap_y = CONTROL_Y[-1] + 2.6
    d.place("ntap1", CONTROL_X - 0.35, tap_y, w="1u", l="1u")
    d.place("via_stack", rails["vdd"], tap_y + 0.5, b_layer="Metal1", t_layer="Metal3", vn_columns=1, vn_rows=1)
    pad(d, "Metal2", rails["vdd"], tap_y + 0.5)
    jumper = low + 0.3
    d.box("Metal2", bus_x("vss"), jumper - 0.15, rails["vss2"], jumper + 0.15)
    for x in (bus_x("vss"), rails["vss"], rails["vss2"]):
        via2(d, x, jumper)

    # SUBSTRATE RING
    x1, y1, x2, y2 = RING_BOX
    for layer, grow in (("pSD", 0.1), ("Activ", 0.0), ("Metal1", 0.0)):
        outer = db.DBox(x1 - grow, y1 - grow, x2 + grow, y2 + grow)
        inner = db.DBox(x1 + RING + grow, y1 + RING + grow, x2 - RING - grow, y2 - RING - grow)
        ring = db.Region(outer.to_itype(d.layout.dbu)) - db.Region(inner.to_itype(d.layout.dbu))
        d.top.shapes(d.index[layer]).insert(ring)
    side = RING / 2
    for cx, cy, horizontal in ((0, y1 + side, True), (0, y2 - side, True), (x1 + side, 0, False), (x2 - side, 0, False)):
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = int((length - 2 * RING) / 0.4)
        for n in range(count):
            t = (x1 + RING + 0.2 + 0.4 * n) if horizontal else (y1 + RING + 0.2 + 0.4 * n)
            px, py = (t, cy) if horizontal else (cx, t)
            d.box("Cont", px - 0.08, py - 0.08, px + 0.08, py + 0.08)

    # PORTS
    d.label("TopMetal2", "tankp", -5.0, sum(RAIL_Y) / 2)
    d.label("TopMetal2", "tankn", -5.0, -sum(RAIL_Y) / 2)
    for bit in range(BITS):
        d.label("Metal3", f"band{bit}", bus_x(f"band{bit}"), reach - 0.3)
    d.label("Metal3", "vss", bus_x("vss"), reach - 0.3)
    d.label("Metal3", "vdd", rails["vdd"], high - 0.3)
    d.label("Metal3", "vmid", rails["vmid"], high - 0.3)

    d.write(sys.argv[1])


if __name__ == "__main__":
    main()
