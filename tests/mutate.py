# ------------------------------------------------------------------------------
# mutate.py  breaks a drawn cell for the structure tests
# ------------------------------------------------------------------------------
# Usage: klayout -b -r tests/mutate.py -rd source=A.gds -rd target=B.gds
#            -rd steps="cut left 5 tap; move psdm nsdm; ..."
#    or: python3 tests/mutate.py A.gds B.gds "cut left 5 tap; ..."

import sys

# Inside KLayout the module is pya; a plain Python has KLayout's own package
try:
    import pya
except ImportError:
    import klayout.db as pya

# ==============================================================================
# Layers and the ring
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
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
}

# nwell enclosure of an ntap (difftap.10)
WELL_ENCLOSURE = 180


def index(layout, name):
    return layout.layer(*LAYERS[name])


def region(layout, top, name):
    return pya.Region(top.begin_shapes_rec(index(layout, name))).merged()


def replace(layout, top, name, shapes):
    layer = index(layout, name)
    top.shapes(layer).clear()
    top.shapes(layer).insert(shapes)


def remove(layout, top, names, box):
    for name in names:
        replace(layout, top, name, region(layout, top, name) - pya.Region(box))


# Outer box of the largest tap polygon with holes, and the box around all of
# its holes, so that tap bars between rows stay inside
def ring(layout, top):
    rings = [polygon for polygon in region(layout, top, "tap").each() if polygon.holes()]
    if not rings:
        raise RuntimeError("mutate: the cell has no closed tap ring")
    polygon = max(rings, key=lambda polygon: polygon.bbox().area())
    inner = pya.Box()
    for number in range(polygon.holes()):
        inner += pya.Polygon(list(polygon.each_point_hole(number))).bbox()
    return polygon.bbox(), inner


# ==============================================================================
# Steps
# ==============================================================================

# A slice of the given length in nm across the middle of one side of the ring
def cut(layout, top, side, length, names):
    outer, inner = ring(layout, top)
    length = int(length)

    # Middle of each side on the 5 nm grid
    middlex = (inner.left + inner.right) // 10 * 5
    middley = (inner.bottom + inner.top) // 10 * 5
    boxes = {
        "left":   pya.Box(outer.left, middley, inner.left, middley + length),
        "right":  pya.Box(inner.right, middley, outer.right, middley + length),
        "bottom": pya.Box(middlex, outer.bottom, middlex + length, inner.bottom),
        "top":    pya.Box(middlex, inner.top, middlex + length, outer.top),
    }
    remove(layout, top, names, boxes[side])


# One whole side of the ring, corners included
def side(layout, top, which, names):
    outer, inner = ring(layout, top)
    boxes = {
        "left":   pya.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right":  pya.Box(inner.right, outer.bottom, outer.right, outer.top),
        "bottom": pya.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top":    pya.Box(outer.left, inner.top, outer.right, outer.top),
    }
    remove(layout, top, names, boxes[which])


def move(layout, top, source, target):
    shapes = region(layout, top, source)
    replace(layout, top, source, pya.Region())
    replace(layout, top, target, region(layout, top, target) + shapes)


# An nwell ring over the tap
def well(layout, top):
    taps = region(layout, top, "tap")
    replace(layout, top, "nwell", region(layout, top, "nwell") + taps.sized(WELL_ENCLOSURE))


# Takes away the end finger of the widest diffusion and the diffusion beyond
# its inner edge, so that the row ends on the next finger's outer strip
def trim(layout, top, which):
    diffusion = max(region(layout, top, "diff").each(), key=lambda polygon: polygon.area())
    poly = region(layout, top, "poly")
    gates = sorted((pya.Region(diffusion) & poly).each(), key=lambda gate: gate.bbox().left)
    end = gates[0] if which == "left" else gates[-1]
    replace(layout, top, "poly", poly.not_interacting(pya.Region(end)))
    box = diffusion.bbox()
    if which == "left":
        beyond = pya.Box(box.left, box.bottom, end.bbox().right, box.top)
    else:
        beyond = pya.Box(end.bbox().left, box.bottom, box.right, box.top)
    remove(layout, top, ["diff"], beyond)


# Poly of one gate of the widest diffusion, counted from the left, taken off
# the lower half of the diffusion, so that the gate no longer crosses it
def notch(layout, top, number):
    diffusion = max(region(layout, top, "diff").each(), key=lambda polygon: polygon.area())
    gates = sorted((pya.Region(diffusion) & region(layout, top, "poly")).each(),
                   key=lambda gate: gate.bbox().left)
    gate = gates[int(number)].bbox()
    box = diffusion.bbox()
    remove(layout, top, ["poly"], pya.Box(gate.left, box.bottom, gate.right, (box.bottom + box.top) // 2))


def drop(layout, top, name):
    replace(layout, top, name, pya.Region())


# ==============================================================================
# Main
# ==============================================================================

STEPS = {
    "cut":   (cut, 3),
    "side":  (side, 2),
    "move":  (move, 2),
    "well":  (well, 0),
    "trim":  (trim, 1),
    "notch": (notch, 1),
    "drop":  (drop, 1),
}


def main(source, target, steps):
    layout = pya.Layout()
    layout.read(source)
    top = layout.top_cell()
    for step in [part.split() for part in steps.split(";") if part.strip()]:
        name, arguments = step[0], step[1:]
        if name not in STEPS:
            raise RuntimeError("mutate: unknown step '%s'" % name)
        function, count = STEPS[name]
        if name in ("cut", "side"):
            arguments = arguments[:count - 1] + [arguments[count - 1:]]
        elif len(arguments) != count:
            raise RuntimeError("mutate: step '%s' takes %d arguments" % (name, count))
        function(layout, top, *arguments)
    layout.write(target)


if __name__ == "__main__":
    # KLayout passes the files with -rd, a plain Python on its command line
    if "source" in globals():
        main(globals()["source"], globals()["target"], globals().get("steps", ""))
    else:
        main(*sys.argv[1:4])
    sys.exit(0)
