# ------------------------------------------------------------------------------
# structure.py  guard rings, end dummies and centroids of MOS rows
# ------------------------------------------------------------------------------
# Usage: klayout -b -r checks/structure.py -rd files="A.gds B.gds ..."
#    or: python3 checks/structure.py A.gds B.gds ...   (with KLayout's module)
# Exit status: 0 when every cell passes, 1 on any finding, 2 when a file
# cannot be checked. KLayout exits with the code given to sys.exit, and with
# 1 after an uncaught exception.

import collections
import os
import sys
from fractions import Fraction

# Inside KLayout the module is pya; a plain Python has KLayout's own package
try:
    import pya
except ImportError:
    import klayout.db as pya


# ==============================================================================
# Layers
# ==============================================================================

LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via1":  (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
}

# Magic writes its labels on the label datatype of each conductor
LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
}

# Conductors and their cuts
CONNECTIONS = [
    ("sd",    "licon"),
    ("poly",  "licon"),
    ("tap",   "licon"),
    ("licon", "li"),
    ("li",    "mcon"),
    ("mcon",  "met1"),
    ("met1",  "via1"),
    ("via1",  "met2"),
    ("met2",  "via2"),
    ("via2",  "met3"),
]

GDS_HEADER = b"\x00\x06\x00\x02"
GDS_ENDLIB = b"\x00\x04\x04\x00"


# A file or cell that cannot be judged
class Unchecked(Exception):
    pass


# ==============================================================================
# Fingers
# ==============================================================================

# Gate centre in database units, gate net, left and right diffusion nets
Finger = collections.namedtuple("Finger", "x y gate left right")


def is_dummy(finger):
    return finger.gate == finger.left == finger.right


def identity(finger):
    return (finger.gate, frozenset((finger.left, finger.right)))


def describe(key):
    gate, sides = key
    return "gate %s, diffusion %s" % (gate, " and ".join(sorted(sides)))


def identities(fingers):
    return {identity(finger) for finger in fingers if not is_dummy(finger)}


def is_matched(fingers):
    return len(identities(fingers)) >= 2


# Bare ends of a matched row, as (side, finger)
def bare_ends(fingers):
    if not fingers or not is_matched(fingers):
        return []
    row = sorted(fingers, key=lambda finger: finger.x)
    ends = []
    if not is_dummy(row[0]):
        ends.append(("left", row[0]))
    if not is_dummy(row[-1]):
        ends.append(("right", row[-1]))
    return ends


def least_spacing(fingers):
    xs = sorted(finger.x for finger in fingers)
    if len(xs) < 2:
        raise ValueError("a gate spacing needs two fingers, not %d" % len(xs))
    return min(b - a for a, b in zip(xs, xs[1:]))


# Least gate spacing of the matched rows
def finger_pitch(rows):
    matched = [fingers for fingers in rows if is_matched(fingers)]
    if not matched:
        raise ValueError("no matched row")
    return min(least_spacing(fingers) for fingers in matched)


# Exact centroid of each identity
def centroids(fingers):
    sums = {}
    for finger in fingers:
        if is_dummy(finger):
            continue
        x, y, count = sums.get(identity(finger), (0, 0, 0))
        sums[identity(finger)] = (x + finger.x, y + finger.y, count + 1)
    return {key: (Fraction(x, count), Fraction(y, count)) for key, (x, y, count) in sums.items()}


# Pairs of identities whose centroids stand a finger pitch or more apart,
# as (first, second, distance squared), each pair once in name order
def centroid_misses(fingers, pitch):
    found = centroids(fingers)
    keys = sorted(found, key=describe)
    misses = []
    for index, first in enumerate(keys):
        for second in keys[index + 1:]:
            (x1, y1), (x2, y2) = found[first], found[second]
            squared = (x1 - x2) ** 2 + (y1 - y2) ** 2
            if squared >= Fraction(pitch) ** 2:
                misses.append((first, second, squared))
    return misses


# ==============================================================================
# Reading
# ==============================================================================

# KLayout reads any layout format whatever the file's name (CIF text among
# them) and ignores what follows ENDLIB, so the header and the record chain
# are checked first. Zero padding may follow ENDLIB.
def stream_problem(data):
    if not data.startswith(GDS_HEADER):
        return "is not a GDS stream file (no HEADER record)"
    offset = 0
    while offset < len(data):
        if offset + 4 > len(data):
            return "ends inside a record header at byte %d" % offset
        length = int.from_bytes(data[offset:offset + 2], "big")
        if length < 4 or length % 2 or offset + length > len(data):
            return "has a record of %d bytes at byte %d of %d" % (length, offset, len(data))
        if data[offset:offset + 4] == GDS_ENDLIB:
            if data[offset + 4:].strip(b"\x00"):
                return "holds data after its ENDLIB record"
            return None
        offset += length
    return "is cut short (no ENDLIB record)"


def read_layout(path):
    if not os.path.isfile(path):
        raise Unchecked("no such file")
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as problem:
        raise Unchecked("cannot be read (%s)" % problem.strerror)
    problem = stream_problem(data)
    if problem:
        raise Unchecked(problem)
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise Unchecked("cannot be read by KLayout (%s)" % str(problem).splitlines()[0])
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise Unchecked("holds %d top cells, not one" % len(tops))
    return layout, tops[0]


# ==============================================================================
# Geometry
# ==============================================================================

def centre(box):
    return (Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))


# A point inside a polygon, the mean of the corners of one of its
# trapezoids, because the centre of a bent polygon can lie outside it
def inside_point(polygon):
    piece = polygon.decompose_trapezoids(pya.Polygon.TD_simple)[0]
    points = list(piece.each_point())
    return (sum(point.x for point in points) / float(len(points)),
            sum(point.y for point in points) / float(len(points)))


def holes_of(polygon):
    return [pya.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


# Shapes and nets of one flat top cell
class Cell:

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.name = top.name
        self.dbu = layout.dbu
        self.flat = {}
        for name, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                self.flat[name] = pya.Region()
            else:
                self.flat[name] = pya.Region(top.begin_shapes_rec(index)).merged()
        self.netlist = None

    # Diffusion polygons crossed by poly
    def groups(self):
        found = []
        for polygon in self.flat["diff"].each():
            region = pya.Region(polygon)
            gates = region & self.flat["poly"]
            if not gates.is_empty():
                found.append((polygon, region, gates))
        return found

    def kind(self, gates):
        nwell = self.flat["nwell"]
        inside = (gates - nwell).is_empty()
        outside = (gates & nwell).is_empty()
        if (gates - self.flat["nsdm"]).is_empty() and outside:
            return "nfet"
        if (gates - self.flat["psdm"]).is_empty() and inside:
            return "pfet"
        return None

    def taps(self, kind):
        if kind == "nfet":
            return (self.flat["tap"] & self.flat["psdm"]).merged()
        return (self.flat["tap"] & self.flat["nsdm"] & self.flat["nwell"]).merged()

    def ringed(self, region, taps):
        for polygon in taps.each():
            for hole in holes_of(polygon):
                if (region - pya.Region(hole)).is_empty():
                    return True
        return False

    # ==========================================================================
    # Connectivity
    # ==========================================================================

    def extract(self):
        l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {}
        for name, (number, datatype) in LAYERS.items():
            index = self.layout.find_layer(number, datatype)
            if index is None:
                index = self.layout.layer(number, datatype)
            layers[name] = l2n.make_layer(index, name)
        layers["sd"] = layers["diff"] - layers["poly"]
        l2n.register(layers["sd"], "sd")
        for name in ("sd", "poly", "tap", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"):
            l2n.connect(layers[name])
        for lower, upper in CONNECTIONS:
            l2n.connect(layers[lower], layers[upper])
        for name, (number, datatype) in LABELS.items():
            index = self.layout.find_layer(number, datatype)
            if index is not None:
                text = l2n.make_text_layer(index, name + "_label")
                l2n.connect(layers[name], text)
        l2n.extract_netlist()
        self.l2n = l2n
        self.layers = layers
        self.names = {}
        self.netlist = l2n.netlist()

    # Unique name of the net under a point
    def net(self, layer, point):
        if self.netlist is None:
            self.extract()
        found = self.l2n.probe_net(self.layers[layer], pya.DPoint(point[0] * self.dbu, point[1] * self.dbu))
        if found is None:
            raise Unchecked("no %s net at (%.3f, %.3f) um" % (layer, point[0] * self.dbu, point[1] * self.dbu))
        key = found.cluster_id
        if key not in self.names:
            name = found.expanded_name()
            if name in self.names.values():
                name = "%s#%d" % (name, key)
            self.names[key] = name
        return self.names[key]

    # Fingers of a group, and gates that do not split it
    def fingers(self, region, gates):
        strips = (region - self.flat["poly"]).merged()
        fingers = []
        stray = []
        for gate in gates.each():
            box = gate.bbox()
            x, y = centre(box)
            beside = strips.interacting(pya.Region(gate))
            left = [strip for strip in beside.each() if centre(strip.bbox())[0] < x]
            right = [strip for strip in beside.each() if centre(strip.bbox())[0] > x]
            if len(left) != 1 or len(right) != 1 or beside.count() != 2:
                stray.append((x, y))
                continue
            fingers.append(Finger(x, y,
                                  self.net("poly", inside_point(gate)),
                                  self.net("sd", inside_point(left[0])),
                                  self.net("sd", inside_point(right[0]))))
        return sorted(fingers, key=lambda finger: finger.x), stray


# ==============================================================================
# Checks of a cell
# ==============================================================================

# Findings as (check, message, x, y) in database units, and a note
def check_cell(cell):
    findings = []
    groups = cell.groups()
    if not groups:
        return findings, "no MOS group (no diffusion crossed by poly), nothing to check"

    taps = {}
    rows = []
    for polygon, region, gates in groups:
        x, y = centre(polygon.bbox())
        kind = cell.kind(gates)
        if kind is None:
            findings.append(("device", "diffusion crossed by poly is neither an nfet "
                             "(nsdm, outside nwell) nor a pfet (psdm, inside nwell)", x, y))
        else:
            if kind not in taps:
                taps[kind] = cell.taps(kind)
            if not cell.ringed(region, taps[kind]):
                tap = "ptap" if kind == "nfet" else "ntap in nwell"
                findings.append(("ring", "%s group has no closed %s ring around it" % (kind, tap), x, y))
        fingers, stray = cell.fingers(region, gates)
        for gx, gy in stray:
            findings.append(("finger", "poly does not cross the diffusion from one side to the other", gx, gy))
        rows.append(fingers)

    # End dummies of each matched row
    matched = [fingers for fingers in rows if is_matched(fingers)]
    for fingers in matched:
        for side, finger in bare_ends(fingers):
            findings.append(("dummies", "%s end finger of a matched row is not a dummy (%s)"
                             % (side, describe(identity(finger))), finger.x, finger.y))

    # Centroids over the whole cell
    if matched:
        pitch = finger_pitch(rows)
        everything = [finger for fingers in rows for finger in fingers]
        found = centroids(everything)
        for first, second, squared in centroid_misses(everything, pitch):
            x, y = found[first]
            ox, oy = found[second]
            findings.append(("centroid", "centroid of %s stands %.3f um from that of %s at (%.3f, %.3f) um, "
                             "not within the finger pitch of %.3f um"
                             % (describe(first), float(squared) ** 0.5 * cell.dbu, describe(second),
                                float(ox) * cell.dbu, float(oy) * cell.dbu, pitch * cell.dbu),
                             float(x), float(y)))
    return findings, None


# ==============================================================================
# Main
# ==============================================================================

def main(arguments):
    paths = arguments.split()
    if not paths:
        print("structure: no files given; run with -rd files=\"A.gds B.gds ...\"")
        return 2
    cells = 0
    count = 0
    unchecked = 0
    for path in paths:
        try:
            layout, top = read_layout(path)
            cell = Cell(layout, top)
            findings, note = check_cell(cell)
        except Unchecked as problem:
            print("%s: error: %s" % (path, problem))
            unchecked += 1
            continue
        except Exception as problem:
            print("%s: error: internal error, %s: %s" % (path, type(problem).__name__, problem))
            unchecked += 1
            continue
        cells += 1
        if note:
            print("%s: note: %s" % (cell.name, note))
        for check, message, x, y in findings:
            print("%s: %s: %s at (%.3f, %.3f) um" % (cell.name, check, message, x * cell.dbu, y * cell.dbu))
        count += len(findings)
    summary = "structure: %d cells, %d findings" % (cells, count)
    if unchecked:
        summary += ", %d files not checked" % unchecked
    print(summary)
    if unchecked:
        return 2
    return 1 if count else 0


if __name__ == "__main__":
    # KLayout passes the files with -rd, a plain Python on its command line
    if "files" in globals():
        sys.exit(main(globals()["files"]))
    sys.exit(main(" ".join(sys.argv[1:])))
