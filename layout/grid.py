"""Drawing grid of the stage-1 core: device cells from Magic's sky130 generators, and wires, vias and pins."""
import math
import os
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk


def magicrc() -> Path:
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


# GDS layer, datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
VIA4 = (71, 44)
M5 = (72, 20)
CAPM = (89, 44)
BOUNDARY = (235, 4)
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16), M5: (72, 16), LI: (67, 16)}
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5), LI: (67, 5)}
METALS = [LI, M1, M2, M3, M4, M5]

# cut size, cut spacing, enclosure below (side, end), enclosure above (side, end)
CUTS = {
    M1: (MCON, 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    M2: (VIA1, 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    M3: (VIA2, 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    M4: (VIA3, 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
    M5: (VIA4, 0.80, 0.80, (0.19, 0.19), (0.31, 0.31)),
}
MIN_PAD = {M3: 0.5, M4: 0.5}
WIDTH = {LI: 0.17, M1: 0.14, M2: 0.14, M3: 0.3, M4: 0.3, M5: 1.6}


def snap(v: float, grid: float = 0.005) -> float:
    return round(round(v / grid) * grid, 4)


def rect(cell: gdstk.Cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def wire(cell, layer, points, width):
    """Manhattan path as rectangles, each segment extended by half the width at its ends."""
    h = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment {xa, ya} -> {xb, yb} is not Manhattan")
        rect(cell, layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


def via(cell, lower, upper, x, y, horizontal=True, cols=1, rows=1, slim=False):
    """Cut array from metal `lower` up to `upper` (one level), centred on (x, y), with both pads.

    horizontal: the pads' longer enclosure runs along x (for a wire running in x); a pair gives the lower
    and the upper pad their own. slim: met3 and met4 pads reach their minimum area by growing along that
    direction only, to sit in a 0.3 um wire."""
    order = METALS
    i, j = order.index(lower), order.index(upper)
    if j != i + 1:
        raise ValueError("via spans one level")
    cut, size, space, enc_lo, enc_hi = CUTS[upper]
    x, y = snap(x), snap(y)
    pitch = size + space
    w = cols * size + (cols - 1) * space
    h = rows * size + (rows - 1) * space
    for c in range(cols):
        for r in range(rows):
            cx = x - w / 2 + c * pitch
            cy = y - h / 2 + r * pitch
            rect(cell, cut, cx, cy, cx + size, cy + size)
    along = horizontal if isinstance(horizontal, tuple) else (horizontal, horizontal)
    for layer, (side, end), horizontal in ((lower, enc_lo, along[0]), (upper, enc_hi, along[1])):
        ex, ey = (end, side) if horizontal else (side, end)
        if layer == LI:
            ex = ey = 0.0
        # met3 and met4 pads keep the 0.24 um2 minimum area
        if slim and layer in MIN_PAD:
            ex, ey = max(ex, 0.05), max(ey, 0.05)
            if horizontal:
                ex = max(ex, (0.25 / (h + 2 * ey) - w) / 2)
            else:
                ey = max(ey, (0.25 / (w + 2 * ex) - h) / 2)
        else:
            ex = max(ex, (MIN_PAD.get(layer, 0) - w) / 2)
            ey = max(ey, (MIN_PAD.get(layer, 0) - h) / 2)
        rect(cell, layer, x - w / 2 - ex, y - h / 2 - ey, x + w / 2 + ex, y + h / 2 + ey)


def stack(cell, lower, upper, x, y, horizontal=True, slim=False):
    """Vias from `lower` up to `upper` at one point."""
    i, j = METALS.index(lower), METALS.index(upper)
    for k in range(i, j):
        via(cell, METALS[k], METALS[k + 1], x, y, horizontal, slim=slim)


def pin(cell, layer, x0, y0, x1, y1, name):
    """A port: a pin rectangle over drawn metal and its label, in the top cell."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PIN[layer], x0, y0, x1, y1)
    t = TEXT[layer]
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=t[0], texttype=t[1]))


# ---------------------------------------------------------------- devices from Magic's generators

@dataclass
class Device:
    """A generated device cell with its terminals in the cell's own coordinates (centred on 0, 0)."""
    cell: gdstk.Cell
    kind: str
    box: tuple                                   # (x0, y0, x1, y1) of the whole cell
    strips: list = field(default_factory=list)   # met1 source/drain strips, left to right: (x0, y0, x1, y1)
    gates: list = field(default_factory=list)    # met1 gate pads, left to right
    ring: list = field(default_factory=list)     # met1 on the guard ring (from viagb/viagt)
    plates: dict = field(default_factory=dict)   # MIM: "top" and "bottom" met4 rectangles

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


def _bbox(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))


def _classify(cell: gdstk.Cell, kind: str) -> Device:
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    dev = Device(cell, kind, (round(bx0, 4), round(by0, 4), round(bx1, 4), round(by1, 4)))
    if kind.startswith("cap_mim"):
        m4 = sorted((_bbox(p) for p in cell.polygons if (p.layer, p.datatype) == M4),
                    key=lambda b: (b[2] - b[0]) * (b[3] - b[1]), reverse=True)
        dev.plates = {"top": m4[0], "bottom": m4[1]}
        return dev
    m1 = [_bbox(p) for p in cell.polygons if (p.layer, p.datatype) == M1]
    diff = [_bbox(p) for p in cell.polygons if (p.layer, p.datatype) == DIFF]
    if kind.startswith("res"):
        # the two heads, bottom first; the guard ring's met1 (viagb, viagt) lies across the cell
        dev.strips = sorted((b for b in m1 if b[3] - b[1] > b[2] - b[0]), key=lambda b: b[1])
        dev.ring = [b for b in m1 if b[3] - b[1] <= b[2] - b[0]]
        return dev
    dy0, dy1 = diff[0][1], diff[0][3]
    for b in m1:
        if b[1] < dy1 and b[3] > dy0 and (b[3] - b[1]) > (b[2] - b[0]):
            dev.strips.append(b)
        elif b[2] - b[0] > 1.0 and (b[3] < dy0 - 0.2 or b[1] > dy1 + 0.2) and len(
                [s for s in m1 if s[1] == b[1]]) == 1 and (b[1] <= by0 + 0.4 or b[3] >= by1 - 0.4):
            dev.ring.append(b)
        else:
            dev.gates.append(b)
    dev.strips.sort()
    dev.gates.sort()
    return dev


def generate(specs: dict, work: Path) -> dict:
    """Draw each device once with Magic's generator and read it back.

    specs: key -> (device, {param: value}), device as in sky130_fd_pr__DEVICE. Returns key -> Device."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    keys = list(specs)
    lines = ["load devices"]
    for i, key in enumerate(keys):
        device, params = specs[key]
        args = " ".join(f"{k} {v}" for k, v in params.items())
        lines += [f"box {i * 200}um 0 {i * 200}um 0",
                  f"magic::gencell sky130::sky130_fd_pr__{device} {key} {args}"]
    lines += ["gds write devices.gds", "quit -noprompt"]
    (work / "devices.tcl").write_text("\n".join(lines) + "\n")
    gds = work / "devices.gds"
    if gds.exists():
        gds.unlink()
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "devices.tcl"], cwd=work,
                       capture_output=True, text=True, timeout=600)
    (work / "devices.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not gds.exists():
        raise RuntimeError(f"magic failed to generate the devices; see {work / 'devices.log'}")
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == "devices")
    out = {}
    for ref in top.references:
        i = int(round((ref.origin[0] - ref.cell.bounding_box()[1][0]) / 200.0))
        if ref.origin[0] < 0 or not 0 <= i < len(keys):
            i = min(range(len(keys)), key=lambda k: abs(k * 200 - ref.origin[0]))
        key = keys[i]
        out[key] = _classify(ref.cell, specs[key][0])
    missing = set(keys) - set(out)
    if missing:
        raise RuntimeError(f"magic drew no cell for {sorted(missing)}")
    return out


# ---------------------------------------------------------------- placement

@dataclass
class Placed:
    """A device placed in a cell: its terminals in that cell's coordinates."""
    dev: Device
    box: tuple
    strips: list
    gates: list
    ring: list
    plates: dict


def _transform(b, x, y, flip, mirror):
    x0, y0, x1, y1 = b
    if mirror:
        x0, x1 = -x1, -x0
    if flip:
        y0, y1 = -y1, -y0
    return (round(x0 + x, 4), round(y0 + y, 4), round(x1 + x, 4), round(y1 + y, 4))


def place(cell: gdstk.Cell, dev: Device, x: float, y: float, flip: bool = False, mirror: bool = False) -> Placed:
    """Reference a device cell with its centre at (x, y); flip turns it upside down, mirror left for right."""
    x, y = snap(x), snap(y)
    if flip and mirror:
        ref = gdstk.Reference(dev.cell, (x, y), rotation=math.pi)
    elif flip:
        ref = gdstk.Reference(dev.cell, (x, y), x_reflection=True)
    elif mirror:
        ref = gdstk.Reference(dev.cell, (x, y), rotation=math.pi, x_reflection=True)
    else:
        ref = gdstk.Reference(dev.cell, (x, y))
    cell.add(ref)
    t = lambda b: _transform(b, x, y, flip, mirror)
    return Placed(dev, t(dev.box), sorted(t(b) for b in dev.strips), sorted(t(b) for b in dev.gates),
                  [t(b) for b in dev.ring], {k: t(b) for k, b in dev.plates.items()})
