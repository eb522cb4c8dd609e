import klayout.db as db

# IHP SG13G2 GDS LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

# DRAWING RULES (um)
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_ENCLOSURE = 0.07
SD_LENGTH = 0.34  # source/drain strip, contact plus poly spacing
GATE_LENGTH = 0.13
GATE_WIDTH = 1.0
POLY_EXTENSION = 0.18
PSD_DEVICE_ENCLOSURE = 0.18
PSD_RING_ENCLOSURE = 0.03
RING_WIDTH = 0.30
RING_MARGIN = 0.90  # ring outer edge to device diffusion
WELL_ENCLOSURE = 0.30
RING_GAP = 0.60


def contact_starts(start, stop):
    pitch = CONT_SIZE + CONT_SPACE
    span = stop - start - 2 * CONT_ENCLOSURE
    count = int((span + CONT_SPACE) / pitch + 1e-9)
    used = count * CONT_SIZE + (count - 1) * CONT_SPACE
    first = start + CONT_ENCLOSURE + (span - used) / 2
    return [round(first + i * pitch, 3) for i in range(count)]


def activ_length(fingers):
    return SD_LENGTH + fingers * (GATE_LENGTH + SD_LENGTH)


class Sheet:
    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {spec: self.layout.layer(*spec) for spec in (ACTIV, GATPOLY, CONT, PSD, NWELL)}
        self.top = self.layout.create_cell(name)

    def cell(self, name):
        return self.layout.create_cell(name)

    def place(self, child, x, y, quarter_turns=0, parent=None):
        parent = parent or self.top
        parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(quarter_turns, False, x, y)))

    def box(self, spec, left, bottom, right, top, cell=None):
        (cell or self.top).shapes(self.layers[spec]).insert(db.DBox(left, bottom, right, top))

    def polygon(self, spec, polygon, cell=None):
        (cell or self.top).shapes(self.layers[spec]).insert(polygon)

    def contacts(self, left, bottom, right, top, cell=None):
        if right - left > top - bottom:
            middle = (bottom + top - CONT_SIZE) / 2
            for x in contact_starts(left, right):
                self.box(CONT, x, middle, x + CONT_SIZE, middle + CONT_SIZE, cell)
        else:
            middle = (left + right - CONT_SIZE) / 2
            for y in contact_starts(bottom, top):
                self.box(CONT, middle, y, middle + CONT_SIZE, y + CONT_SIZE, cell)

    # DEVICES
    def mos(self, kind, x, y, fingers=1, cell=None):
        right = x + activ_length(fingers)
        top = y + GATE_WIDTH
        self.box(ACTIV, x, y, right, top, cell)
        for finger in range(fingers + 1):
            strip = x + finger * (GATE_LENGTH + SD_LENGTH)
            self.contacts(strip, y, strip + SD_LENGTH, top, cell)
        for finger in range(fingers):
            gate = x + SD_LENGTH + finger * (GATE_LENGTH + SD_LENGTH)
            self.box(GATPOLY, gate, y - POLY_EXTENSION, gate + GATE_LENGTH, top + POLY_EXTENSION, cell)
        if kind == "p":
            margin = PSD_DEVICE_ENCLOSURE
            self.box(PSD, x - margin, y - margin, right + margin, top + margin, cell)

    # RINGS
    def ring(self, kind, left, bottom, right, top, gap=False, contact_sides="lrbt", cell=None, rungs=()):
        width = RING_WIDTH
        sides = {
            "l": [(left, bottom, left + width, top)],
            "r": [(right - width, bottom, right, top)],
            "b": [(left + width, bottom, right - width, bottom + width)],
            "t": [(left + width, top - width, right - width, top)],
        }
        if gap:
            middle = (left + right) / 2
            sides["t"] = [
                (left + width, top - width, middle - RING_GAP / 2, top),
                (middle + RING_GAP / 2, top - width, right - width, top),
            ]
        sides["rungs"] = [(x - width / 2, bottom + width, x + width / 2, top - width) for x in rungs]

        for side, strips in sides.items():
            for strip in strips:
                self.tap(kind, *strip, contacted=side in contact_sides or side == "rungs", cell=cell)

    def tap(self, kind, left, bottom, right, top, contacted=True, cell=None):
        self.box(ACTIV, left, bottom, right, top, cell)
        if kind == "p":
            margin = PSD_RING_ENCLOSURE
            self.box(PSD, left - margin, bottom - margin, right + margin, top + margin, cell)
        if contacted:
            self.contacts(left, bottom, right, top, cell)

    # GROUPS
    def nmos_group(self, x, y, fingers=2, ringed=True, gap=False, contact_sides="lrbt", cell=None):
        self.mos("n", x + RING_MARGIN, y + RING_MARGIN, fingers, cell)
        if ringed:
            right = x + 2 * RING_MARGIN + activ_length(fingers)
            top = y + 2 * RING_MARGIN + GATE_WIDTH
            self.ring("p", x, y, right, top, gap, contact_sides, cell)

    def pmos_group(self, x, y, fingers=2, ringed=True, gap=False, cell=None):
        inner = x + WELL_ENCLOSURE
        lower = y + WELL_ENCLOSURE
        right = inner + 2 * RING_MARGIN + activ_length(fingers)
        top = lower + 2 * RING_MARGIN + GATE_WIDTH
        self.box(NWELL, x, y, right + WELL_ENCLOSURE, top + WELL_ENCLOSURE, cell)
        self.mos("p", inner + RING_MARGIN, lower + RING_MARGIN, fingers, cell)
        if ringed:
            self.ring("n", inner, lower, right, top, gap, cell=cell)

    def write(self, path):
        self.layout.write(str(path))


# FIXTURES
def clean(path, nmos_ringed=True, pmos_ringed=True):
    sheet = Sheet("clean")
    sheet.ring("p", 0.0, 0.0, 9.7, 5.2)
    sheet.nmos_group(1.0, 1.0, ringed=nmos_ringed)
    sheet.pmos_group(5.0, 0.8, ringed=pmos_ringed)
    sheet.write(path)


def nmos_ring_deleted(path):
    clean(path, nmos_ringed=False)


def pmos_ring_deleted(path):
    clean(path, pmos_ringed=False)


def nmos_alone(path):
    sheet = Sheet("nmos_alone")
    sheet.nmos_group(0.0, 0.0)
    sheet.write(path)


def pmos_alone(path):
    sheet = Sheet("pmos_alone")
    sheet.pmos_group(0.0, 0.0)
    sheet.write(path)


def shared_outer_ring(path):
    sheet = Sheet("shared_outer_ring")
    sheet.ring("p", 0.0, 0.0, 7.0, 4.8)
    sheet.mos("n", 1.0, 1.9)
    sheet.pmos_group(3.0, 0.7, fingers=1)
    sheet.write(path)


def p_ring_gap(path):
    sheet = Sheet("p_ring_gap")
    sheet.nmos_group(0.0, 0.0, gap=True)
    sheet.write(path)


def n_ring_gap(path):
    sheet = Sheet("n_ring_gap")
    sheet.pmos_group(0.0, 0.0, gap=True)
    sheet.write(path)


def n_ring_holds_nmos(path):
    sheet = Sheet("n_ring_holds_nmos")
    well = db.DPolygon(db.DBox(0.0, 0.0, 9.5, 5.0))
    well.insert_hole(db.DBox(4.4, 0.8, 8.7, 4.2))
    sheet.polygon(NWELL, well)
    sheet.ring("n", 0.3, 0.3, 9.2, 4.7)
    sheet.mos("p", 1.5, 1.9, fingers=2)
    sheet.nmos_group(4.9, 1.1)
    sheet.write(path)


def ring_without_contacts(path):
    sheet = Sheet("ring_without_contacts")
    sheet.nmos_group(0.0, 0.0, contact_sides="")
    sheet.write(path)


def ring_three_sides(path):
    sheet = Sheet("ring_three_sides")
    sheet.nmos_group(0.0, 0.0, contact_sides="lrb")
    sheet.write(path)


def ringed_left(path):
    sheet = Sheet("ringed_left")
    sheet.nmos_group(0.0, 0.0, fingers=1)
    sheet.mos("n", 3.5, 0.9)
    sheet.write(path)


def ringed_right(path):
    sheet = Sheet("ringed_right")
    sheet.mos("n", 0.5, 0.9)
    sheet.nmos_group(1.8, 0.0, fingers=1)
    sheet.write(path)


def placed_rotated(path):
    sheet = Sheet("placed_rotated")
    pair = sheet.cell("pair")
    sheet.nmos_group(0.0, 0.0, fingers=1, cell=pair)
    sheet.mos("n", 3.5, 0.9, cell=pair)
    sheet.place(pair, 20.0, 10.0, quarter_turns=1)
    sheet.write(path)


def two_tops(path):
    sheet = Sheet("alpha")
    sheet.nmos_group(0.0, 0.0)
    beta = sheet.cell("beta")
    sheet.mos("n", 0.0, 0.0, cell=beta)
    sheet.write(path)


# LATCH-UP DISTANCE
def tie_ring_cell(path, name, kind, width, height, devices, rungs=()):
    sheet = Sheet(name)
    margin = WELL_ENCLOSURE if kind == "n" else 0.0
    if kind == "n":
        sheet.box(NWELL, 0.0, 0.0, width + 2 * margin, height + 2 * margin)
    sheet.ring(kind, margin, margin, margin + width, margin + height, rungs=[margin + x for x in rungs])
    device = "p" if kind == "n" else "n"
    for x, y in devices:
        sheet.mos(device, margin + x - activ_length(1) / 2, margin + y - GATE_WIDTH / 2, fingers=1)
    sheet.write(path)


def square_hole(path, name, kind, hole):
    side = hole + 2 * RING_WIDTH
    tie_ring_cell(path, name, kind, side, side, [(side / 2, side / 2)])


def ladder(path, name, kind, rungs):
    tie_ring_cell(path, name, kind, 90.6, 44.6, [(30.0, 22.3), (60.6, 22.3)], rungs)


def nmos_tie_inside(path):
    square_hole(path, "nmos_tie_inside", "p", 39.98)


def nmos_tie_outside(path):
    square_hole(path, "nmos_tie_outside", "p", 40.02)


def pmos_tie_inside(path):
    square_hole(path, "pmos_tie_inside", "n", 39.98)


def pmos_tie_outside(path):
    square_hole(path, "pmos_tie_outside", "n", 40.02)


def tap_diagonal(path, name, offset):
    sheet = Sheet(name)
    sheet.ring("p", 0.0, 0.0, 90.6, 90.6)
    sheet.tap("p", 20.0, 20.0, 21.0, 21.0)
    sheet.mos("n", 21.0 + offset, 21.0 + offset, fingers=1)
    sheet.write(path)


def nmos_tap_diagonal_inside(path):
    tap_diagonal(path, "nmos_tap_diagonal_inside", 13.2)


def nmos_tap_diagonal_outside(path):
    tap_diagonal(path, "nmos_tap_diagonal_outside", 14.15)


def nmos_ladder(path):
    ladder(path, "nmos_ladder", "p", [45.3])


def nmos_ladder_no_rung(path):
    ladder(path, "nmos_ladder_no_rung", "p", [])


def pmos_ladder(path):
    ladder(path, "pmos_ladder", "n", [45.3])


def pmos_ladder_no_rung(path):
    ladder(path, "pmos_ladder_no_rung", "n", [])


def no_devices(path):
    sheet = Sheet("no_devices")
    sheet.ring("p", 0.0, 0.0, 3.0, 3.0)
    sheet.write(path)


def no_cells(path):
    layout = db.Layout()
    layout.write(str(path))


def garbage(path):
    with open(path, "wb") as stream:
        stream.write(bytes(range(256)) * 8)


def header_then_garbage(path):
    with open(path, "wb") as stream:
        stream.write(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 256)) * 8)


def truncated(path):
    clean(path)
    with open(path, "rb") as stream:
        data = stream.read()
    with open(path, "wb") as stream:
        stream.write(data[: len(data) // 2])
