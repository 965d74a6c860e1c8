# Output mirror layout

import os
import sys

import klayout.db as db

# sky130 layers (GDS layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# unit and input devices: w=36 l=1.5 nf=4, two fingers in each row
UNIT_LENGTH = 1.5
UNIT_FINGER = 9.0
# unit cascodes: w=40 l=0.5 nf=4, two fingers in each row
CASCODE_LENGTH = 0.5
CASCODE_FINGER = 10.0
# source and drain strips
STRIP = 0.29
PITCH = UNIT_LENGTH + STRIP

# Row A from left to right; row B is row A turned by 180 degrees, so every
# device and segment has its centroid on the array's centre.
ROW = ["u4", "u2", "u5", "u0", "in", "u1", "u6", "u3", "u7"]
SEGMENT = {"u0": "cas0", "u1": "cas1", "u2": "cas2", "u3": "cas2",
           "u4": "cas3", "u5": "cas3", "u6": "cas3", "u7": "cas3"}

# vertical plan of the upper half (um)
ROW_BOTTOM = 1.8
BAR = (0.95, 1.35)
GATE_TRACK = 0.0
VSS_TRACK = 0.9
TRACK_PITCH = 0.7
DRAIN_TRACKS = ["in", "u0", "u1", "u2", "u3", "u4", "u5", "u6", "u7"]
DRAIN_TRACK_BOTTOM = 11.5
CASCODE_BOTTOM = 17.9
CASCODE_BAR = (28.15, 28.55)
OUTPUT_TRACKS = ["out", "cas0", "cas1", "cas2", "cas3"]
OUTPUT_TRACK_BOTTOM = 29.3
RING_TOP = 33.35
RING_WIDTH = 0.5
CENTRE_TAP_BOTTOM = 12.0
RISER_PITCH = 0.8
RISER_WIDTH = 0.4


def nm(value):
    return int(round(value * 1000))


class Drawing:
    """Shapes of the upper half, each drawn again turned by 180 degrees."""

    def __init__(self, cell, layout):
        self.cell = cell
        self.layout = layout
        self.turn = db.Trans(db.Trans.R180)

    def box(self, layer, x1, y1, x2, y2, both=True):
        shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(shape)
        if both:
            self.cell.shapes(index).insert(shape.transformed(self.turn))

    def centred(self, layer, x, y, width, height, both=True):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, both)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[metal])).insert(db.Text(text, nm(x), nm(y)))
        self.centred(PIN[metal], x, y, 0.2, 0.2, both=False)


def column(start, end, size, space, margin):
    """Centres of a column of contacts between start and end."""
    room = end - start - 2 * margin
    count = max(1, int((room + space) // (size + space)))
    used = count * size + (count - 1) * space
    first = start + (room - used) / 2 + margin + size / 2
    return [round(first + index * (size + space), 3) for index in range(count)]


def strip_contacts(draw, x, bottom, top):
    """Licons, li and mcons down a source or drain strip."""
    for y in column(bottom, top, 0.17, 0.17, 0.1):
        draw.centred(LICON, x, y, 0.17, 0.17)
    draw.box(LI, x - 0.085, bottom, x + 0.085, top)
    for y in column(bottom, top, 0.17, 0.19, 0.1):
        draw.centred(MCON, x, y, 0.17, 0.17)


def via(draw, x, y):
    draw.centred(VIA, x, y, 0.15, 0.15)


def via2(draw, x, y):
    draw.centred(VIA2, x, y, 0.2, 0.2)


def poly_contact(draw, x, y, metal=True):
    """Licon on poly, with npc, li and optionally mcon."""
    draw.centred(LICON, x, y, 0.17, 0.17)
    draw.centred(NPC, x, y, 0.37, 0.37)
    draw.centred(LI, x, y, 0.33, 0.33)
    if metal:
        draw.centred(MCON, x, y, 0.17, 0.17)


def track_y(names, bottom, name):
    return bottom + TRACK_PITCH * names.index(name)


def draw_units(draw):
    """Row A: dummy, nine two-finger devices on shared sources, dummy."""
    top = ROW_BOTTOM + UNIT_FINGER
    strips = len(ROW) * 2 + 1
    centre = (strips - 1) // 2

    def strip_x(index):
        return (index - centre) * PITCH

    # diffusion, dummy strips included
    draw.box(DIFF, strip_x(-1) - STRIP / 2, ROW_BOTTOM, strip_x(strips) + STRIP / 2, top)
    draw.box(NSDM, strip_x(-1) - STRIP / 2 - 0.125, ROW_BOTTOM - 0.125, strip_x(strips) + STRIP / 2 + 0.125, top + 0.125)

    # active gates down to the gate bar
    for index in range(strips - 1):
        x = (strip_x(index) + strip_x(index + 1)) / 2
        draw.box(POLY, x - UNIT_LENGTH / 2, BAR[0], x + UNIT_LENGTH / 2, top + 0.13)
        poly_contact(draw, x, sum(BAR) / 2, metal=False)
    first = strip_x(0) + STRIP / 2
    last = strip_x(strips - 1) - STRIP / 2
    draw.box(POLY, first, BAR[0], last, BAR[1])
    draw.box(LI, first, BAR[0] + 0.035, last, BAR[1] - 0.035)
    draw.box(NPC, first, BAR[0] + 0.015, last, BAR[1] - 0.015)

    # End dummies, gate tied to the outer strip. Every terminal is on vss,
    # so LVS drops them as shorted dummies.
    for side in (-1, 1):
        outer = strip_x(-1) if side < 0 else strip_x(strips)
        x = outer - side * PITCH / 2
        pad = (top + 0.25, top + 0.65)
        draw.box(POLY, x - UNIT_LENGTH / 2, ROW_BOTTOM - 0.13, x + UNIT_LENGTH / 2, pad[1])
        draw.box(POLY, outer + side * 0.165, pad[0], x, pad[1])
        poly_contact(draw, outer, sum(pad) / 2, metal=False)
        strip_contacts(draw, outer, ROW_BOTTOM, top)
        draw.box(LI, outer - 0.085, ROW_BOTTOM, outer + 0.085, sum(pad) / 2 + 0.165)
        draw.box(MET1, outer - 0.13, VSS_TRACK - 0.16, outer + 0.13, top)
        via(draw, outer, VSS_TRACK)

    # sources down to the vss track
    for index in range(0, strips, 2):
        x = strip_x(index)
        strip_contacts(draw, x, ROW_BOTTOM, top)
        draw.box(MET1, x - 0.13, VSS_TRACK - 0.16, x + 0.13, top)
        via(draw, x, VSS_TRACK)

    # drains up to their tracks; gate stubs below each drain
    drains = []
    for position, net in enumerate(ROW):
        x = strip_x(2 * position + 1)
        strip_contacts(draw, x, ROW_BOTTOM, top)
        y = track_y(DRAIN_TRACKS, DRAIN_TRACK_BOTTOM, net)
        high = CASCODE_BOTTOM + CASCODE_FINGER if net != "in" else y + 0.16
        draw.box(MET1, x - 0.13, ROW_BOTTOM, x + 0.13, high)
        via(draw, x, y)
        draw.centred(MCON, x, sum(BAR) / 2, 0.17, 0.17)
        # one gate stub joins both rows' bars
        draw.box(MET1, x - 0.13, -sum(BAR) / 2 - 0.145, x + 0.13, sum(BAR) / 2 + 0.145, both=False)
        via(draw, x, GATE_TRACK)
        drains.append((x, net))
    return strip_x(strips) + STRIP / 2, drains


def draw_cascodes(draw, drains):
    """Row A': one two-finger cascode above each unit drain."""
    top = CASCODE_BOTTOM + CASCODE_FINGER
    step = CASCODE_LENGTH + STRIP
    out_y = track_y(OUTPUT_TRACKS, OUTPUT_TRACK_BOTTOM, "out")
    for x, net in drains:
        if net == "in":
            continue
        draw.box(DIFF, x - step - STRIP / 2, CASCODE_BOTTOM, x + step + STRIP / 2, top)
        draw.box(NSDM, x - step - STRIP / 2 - 0.125, CASCODE_BOTTOM - 0.125, x + step + STRIP / 2 + 0.125, top + 0.125)

        # gates joined above the diffusion
        for side in (-1, 1):
            gate = x + side * step / 2
            draw.box(POLY, gate - CASCODE_LENGTH / 2, CASCODE_BOTTOM - 0.13, gate + CASCODE_LENGTH / 2, CASCODE_BAR[1])
        draw.box(POLY, x - step / 2 - CASCODE_LENGTH / 2, CASCODE_BAR[0], x + step / 2 + CASCODE_LENGTH / 2, CASCODE_BAR[1])
        middle = sum(CASCODE_BAR) / 2
        poly_contact(draw, x, middle)
        y = track_y(OUTPUT_TRACKS, OUTPUT_TRACK_BOTTOM, SEGMENT[net])
        draw.box(MET1, x - 0.13, middle - 0.145, x + 0.13, y + 0.16)
        via(draw, x, y)

        # unit node in the middle, output on both sides
        strip_contacts(draw, x, CASCODE_BOTTOM, top)
        for side in (-1, 1):
            strip = x + side * step
            strip_contacts(draw, strip, CASCODE_BOTTOM, top)
            draw.box(MET1, strip - 0.13, CASCODE_BOTTOM, strip + 0.13, out_y + 0.16)
            via(draw, strip, out_y)


def draw_ring(draw, inner):
    """Substrate tap ring, li and met1 on it."""
    outer = inner + RING_WIDTH
    middle = inner + RING_WIDTH / 2
    low = RING_TOP - RING_WIDTH
    # sides, then top; the turned copy gives the other side and the bottom
    draw.box(TAP, -outer, -RING_TOP, -inner, RING_TOP)
    draw.box(TAP, -outer, low, outer, RING_TOP)
    draw.box(PSDM, -outer - 0.125, -RING_TOP - 0.125, -inner + 0.125, RING_TOP + 0.125)
    draw.box(PSDM, -outer - 0.125, low - 0.125, outer + 0.125, RING_TOP + 0.125)
    draw.box(LI, -middle - 0.165, -RING_TOP + 0.085, -middle + 0.165, RING_TOP - 0.085)
    draw.box(LI, -outer + 0.085, RING_TOP - RING_WIDTH / 2 - 0.165, outer - 0.085, RING_TOP - RING_WIDTH / 2 + 0.165)
    draw.box(MET1, -middle - 0.165, -RING_TOP + 0.085, -middle + 0.165, RING_TOP - 0.085)
    draw.box(MET1, -outer + 0.085, RING_TOP - RING_WIDTH / 2 - 0.165, outer - 0.085, RING_TOP - RING_WIDTH / 2 + 0.165)
    for y in column(-RING_TOP, RING_TOP, 0.17, 0.33, 0.2):
        draw.centred(LICON, -middle, y, 0.17, 0.17)
        draw.centred(MCON, -middle, y, 0.17, 0.17)
    for x in column(-inner, inner, 0.17, 0.33, 0.2):
        draw.centred(LICON, x, RING_TOP - RING_WIDTH / 2, 0.17, 0.17)
        draw.centred(MCON, x, RING_TOP - RING_WIDTH / 2, 0.17, 0.17)

    # vss track joined to the ring's sides
    draw.box(MET2, -middle - 0.165, VSS_TRACK - 0.15, middle + 0.165, VSS_TRACK + 0.15)
    via(draw, -middle, VSS_TRACK)
    via(draw, middle, VSS_TRACK)

    # centre tap above the input device, which has no cascode, keeps every
    # cascode within 15 um of a tap (LU.2)
    draw.box(TAP, -RING_WIDTH / 2, CENTRE_TAP_BOTTOM, RING_WIDTH / 2, RING_TOP)
    draw.box(PSDM, -RING_WIDTH / 2 - 0.125, CENTRE_TAP_BOTTOM - 0.125, RING_WIDTH / 2 + 0.125, RING_TOP)
    draw.box(LI, -0.165, CENTRE_TAP_BOTTOM + 0.085, 0.165, RING_TOP - 0.085)
    for y in column(CENTRE_TAP_BOTTOM, low, 0.17, 0.33, 0.2):
        draw.centred(LICON, 0.0, y, 0.17, 0.17)
    return outer


def draw_risers(draw, ring):
    """Met3 risers outside the ring join each upper track to its lower copy."""
    nets = [(name, track_y(DRAIN_TRACKS, DRAIN_TRACK_BOTTOM, name)) for name in DRAIN_TRACKS]
    nets += [(name, track_y(OUTPUT_TRACKS, OUTPUT_TRACK_BOTTOM, name)) for name in OUTPUT_TRACKS]
    edge = ring + RISER_PITCH * len(nets) + 0.3
    risers = {}
    for index, (name, y) in enumerate(nets):
        x = -(ring + 0.7 + RISER_PITCH * index)
        draw.box(MET2, -edge, y - 0.15, edge, y + 0.15)
        draw.box(MET3, x - RISER_WIDTH / 2, -y - 0.2, x + RISER_WIDTH / 2, y + 0.2)
        via2(draw, x, y)
        via2(draw, x, -y)
        risers[name] = (x, y)
    draw.box(MET2, -edge, GATE_TRACK - 0.15, edge, GATE_TRACK + 0.15, both=False)
    return edge, risers


def report_centroids():
    """Centroid of M1 and of each segment against the array's centre."""
    groups = {"M1": ["in"], "segment 0": ["u0"], "segment 1": ["u1"],
              "segment 2": ["u2", "u3"], "segment 3": ["u4", "u5", "u6", "u7"]}
    middle = ROW_BOTTOM + UNIT_FINGER / 2
    for name, nets in groups.items():
        places = []
        for position, net in enumerate(ROW):
            if net in nets:
                x = (2 * position + 1 - len(ROW)) * PITCH
                # row A, and its copy turned by 180 degrees in row B
                places += [(x, middle), (-x, -middle)]
        x = sum(place[0] for place in places) / len(places)
        y = sum(place[1] for place in places) / len(places)
        offset = max(abs(x), abs(y)) / PITCH
        print(f"mirror: {name} centroid at ({x:.3f}, {y:.3f}) um, {offset:.2f} finger pitches off centre")


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/mirror.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mirror")
    draw = Drawing(cell, layout)

    report_centroids()
    print("mirror: drawing units, input device and dummies")
    right, drains = draw_units(draw)
    print("mirror: drawing cascodes")
    draw_cascodes(draw, drains)
    print("mirror: drawing tap ring and risers")
    ring = draw_ring(draw, right + 0.5)
    edge, risers = draw_risers(draw, ring)

    # label every port in the top cell
    for name in ["in", "out", "cas0", "cas1", "cas2", "cas3"]:
        x, y = risers[name]
        draw.label(MET3, name, x, 0.0 if name == "in" else y - 1.0)
    draw.label(MET2, "gate", -edge + 0.3, GATE_TRACK)
    draw.label(MET1, "vss", -(ring - RING_WIDTH / 2), RING_TOP - RING_WIDTH / 2 - 3.0)

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    box = cell.dbbox()
    print(f"mirror: wrote {output}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
