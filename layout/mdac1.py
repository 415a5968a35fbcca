"""mdac1: the stage-1 core, drawn (spice/mdac1.sp)."""
import math
from pathlib import Path

import gdstk

from layout import grid
from layout.grid import M1, M2, M3, M4, M5, NWELL

PITCH = 0.46         # channel track pitch
TRACK_W = 0.26       # channel track width
STUB_W = 0.26        # met2 drop width
COLUMN = 2.6         # device pitch in a row
OFFSET = 1.3         # the other row's columns sit half a pitch over, so no two drops meet
MARGIN = 1.35        # first device's centre from a bank's left edge
SPINE_PITCH = 0.75   # met3 lines in a slice's spine: a 0.5 um via pad and 0.3 um spacing
RAIL_OUT = 0.4       # supply rails widened outward past the guard rings

# device kinds; the gating PMOS keep the netlist's L = 0.2
KINDS = {
    "CU": ("cap_mim_m3_1", dict(w=4.85, l=4.85)),
    "NS": ("nfet_01v8", dict(w=1.5, l=0.15)),
    "PS": ("pfet_01v8", dict(w=4, l=0.15)),
    "NR": ("nfet_01v8", dict(w=2, l=0.15)),
    "N84": ("nfet_01v8", dict(w=0.84, l=0.15)),
    "N42": ("nfet_01v8", dict(w=0.42, l=0.15)),
    "P84": ("pfet_01v8", dict(w=0.84, l=0.2)),
    "P42": ("pfet_01v8", dict(w=0.42, l=0.2)),
}


def specs():
    out = {}
    for kind, (device, params) in KINDS.items():
        p = dict(params)
        if device.startswith("nfet"):
            p.update(nf=1, botc=0, viagb=100)
        elif device.startswith("pfet"):
            p.update(nf=1, topc=0, viagt=100)
        out["mdac1." + kind] = (device, p)
    return out


# ---------------------------------------------------------------- banks: NMOS row, channel, PMOS row

def bank(devices, name, nrow, prow, slots, full, width, taps, nheight, pheight):
    """NMOS on a VSS rail at y = 0, a channel of met1 tracks, PMOS under a VDD rail (none if pheight is 0).

    Rows hold (kind, (strip 0, gate, strip 1)); a net in brackets joins the guard ring. slots are the
    track nets bottom to top; full tracks span the width so that banks side by side join; taps are via
    stacks up to met3 at a given x. The row heights are passed in so that every bank of a row lines up."""
    cell = gdstk.Cell(name)
    drops = {}
    shift_n = OFFSET if len(nrow) < len(prow) else 0.0
    shift_p = 0.0 if shift_n else OFFSET

    y0 = nheight + 0.45
    ytrack = {net: y0 + i * PITCH for i, net in enumerate(slots) if net}
    y1 = y0 + (len(slots) - 1) * PITCH
    ptop = y1 + 0.45 + pheight
    placed = []
    for i, (kind, nets) in enumerate(nrow):
        d = devices["mdac1." + kind]
        placed.append((grid.place(cell, d, MARGIN + shift_n + i * COLUMN, -d.box[1]), nets, True))
    for i, (kind, nets) in enumerate(prow):
        d = devices["mdac1." + kind]
        placed.append((grid.place(cell, d, MARGIN + shift_p + i * COLUMN, ptop - d.box[3]), nets, False))

    for p, nets, up in placed:
        for k, strip in ((0, p.strips[0]), (2, p.strips[1])):
            net = nets[k]
            sx0, sy0, sx1, sy1 = strip
            if net.startswith("["):
                ring = p.ring[0]
                if up:
                    grid.rect(cell, M1, sx0, ring[3] - 0.05, sx1, sy0 + 0.05)
                else:
                    grid.rect(cell, M1, sx0, sy1 - 0.05, sx1, ring[1] + 0.05)
                continue
            xc = (sx0 + sx1) / 2
            yv = sy1 - 0.16 if up else sy0 + 0.16
            grid.via(cell, M1, M2, xc, yv, horizontal=False)
            drops.setdefault(net, []).append((xc, yv))
        gx0, gy0, gx1, gy1 = p.gates[0]
        gyc = (gy0 + gy1) / 2
        gxs = p.strips[-1][2] + 0.32
        grid.rect(cell, M1, gx0, gyc - 0.13, gxs + 0.16, gyc + 0.13)
        grid.via(cell, M1, M2, gxs, gyc, horizontal=True)
        drops.setdefault(nets[1], []).append((gxs, gyc))

    missing = set(drops) - set(ytrack)
    if missing:
        raise ValueError(f"{name}: no track for {sorted(missing)}")
    segments = [(px, min(py, ytrack[net]), max(py, ytrack[net]), net) for net, pts in drops.items()
                for px, py in pts]
    for i, (xa, ya0, ya1, na) in enumerate(segments):
        for xb, yb0, yb1, nb in segments[i + 1:]:
            if na != nb and abs(xa - xb) < STUB_W + 0.14 - 1e-6 and ya0 < yb1 and yb0 < ya1:
                raise ValueError(f"{name}: drops of {na} and {nb} meet at x = {xa:.3f}")

    for net, y in ytrack.items():
        pts = drops.get(net, [])
        xs = [px for px, _ in pts]
        for px, py in pts:
            grid.wire(cell, M2, [(px, py), (px, y)], STUB_W)
            grid.via(cell, M1, M2, px, y, horizontal=False)
        if net in taps:
            xs.append(taps[net])
            grid.stack(cell, M1, M3, taps[net], y, horizontal=False, slim=True)
        if net in full:
            xs += [0.16, width - 0.16]
        if xs:
            grid.rect(cell, M1, min(xs) - 0.16, y - TRACK_W / 2, max(xs) + 0.16, y + TRACK_W / 2)

    # rails over the rings' met1, widened outward
    rails = {"VSS": (0.095 - RAIL_OUT, 0.325)}
    if pheight:
        rails["VDD"] = (ptop - 0.38, ptop - 0.15 + RAIL_OUT)
    else:
        ptop = y1 + 0.45
    for y0, y1 in rails.values():
        grid.rect(cell, M1, 0, y0, width, y1)
    pboxes = [p.box for p, _, up in placed if not up]
    well = (min(b[0] for b in pboxes), ptop - pheight, max(b[2] for b in pboxes), ptop) if pboxes else None
    body = max([p.box[2] for p, _, _ in placed], default=0.0)
    return cell, dict(tracks=ytrack, rails=rails, top=ptop, well=well, body=body)


# ---------------------------------------------------------------- DAC slices: one comparator's switches and gating

# Bank A (bottom) holds the GA half and the T complement, bank B (upside down on it) the GB half, so that
# both PMOS rows share one VDD rail and one n-well; bank S (top) the two input switches.
SLOTS_S = ["BP", "BN", None, None, "PAB", "VINP", "GSP", "VINN", "GSN"]
SLOTS_A = ["VREFN", "BN", "GAI", "GAY", "GAX", "T", "R", "TB", "GA", "BP", "PA", "VREFP"]
SLOTS_B = ["VREFN", "BP", "GBI", "GBY", "GBX", "TB", "T", "R", "GB", "BN", "PA", "VREFP"]
FULL = {"VINN", "GSN", "VINP", "GSP", "VREFN", "VREFP", "PA", "PAB"}

CS = dict(
    s=dict(nrow=[("NS", ("VINN", "GSN", "BN")),           # XMSN
                 ("NS", ("VINP", "GSP", "BP"))],          # XMSP
           prow=[]),
    a=dict(nrow=[("NS", ("BN", "GAI", "VREFN")),          # XMNN
                 ("N84", ("GA", "PA", "GAX")),            # XMGAN0
                 ("N84", ("GAX", "R", "GAY")),            # XMGAN1
                 ("N84", ("GAY", "T", "[VSS]")),          # XMGAN2
                 ("N42", ("GAI", "GA", "[VSS]")),         # XMGAIN
                 ("N42", ("TB", "T", "[VSS]"))],          # XMTBN
           prow=[("PS", ("VREFP", "GA", "BP")),           # XMPP
                 ("P42", ("[VDD]", "PA", "GA")),          # XMGAP0
                 ("P42", ("GA", "R", "[VDD]")),           # XMGAP1
                 ("P42", ("[VDD]", "T", "GA")),           # XMGAP2
                 ("P84", ("GAI", "GA", "[VDD]"))]),       # XMGAIP
    b=dict(nrow=[("NS", ("BP", "GBI", "VREFN")),          # XMNP
                 ("N84", ("GB", "PA", "GBX")),            # XMGBN0
                 ("N84", ("GBX", "R", "GBY")),            # XMGBN1
                 ("N84", ("GBY", "TB", "[VSS]")),         # XMGBN2
                 ("N42", ("GBI", "GB", "[VSS]"))],        # XMGBIN
           prow=[("PS", ("VREFP", "GB", "BN")),           # XMPN
                 ("P42", ("[VDD]", "PA", "GB")),          # XMGBP0
                 ("P42", ("GB", "R", "[VDD]")),           # XMGBP1
                 ("P42", ("[VDD]", "TB", "GB")),          # XMGBP2
                 ("P84", ("GBI", "GB", "[VDD]")),         # XMGBIP
                 ("P84", ("TB", "T", "[VDD]"))]),         # XMTBP
    slots=(SLOTS_S, SLOTS_A, SLOTS_B),
    spine=["T", "R", "TB", "BP", "BN"])

# flip-around halves 6 and 7
CF = dict(
    s=dict(nrow=[("NS", ("VINP", "GSP", "BP6")), ("NS", ("VINN", "GSN", "BN6")),
                 ("NS", ("VINP", "GSP", "BP7")), ("NS", ("VINN", "GSN", "BN7"))], prow=[]),
    a=dict(nrow=[("NS", ("BN6", "GFN", "VOUTN")), ("NS", ("BN7", "GFN", "VOUTN"))], prow=[]),
    b=dict(nrow=[("NS", ("BP6", "GFP", "VOUTP")), ("NS", ("BP7", "GFP", "VOUTP"))], prow=[]),
    slots=(["BP6", "BN6", "BP7", "BN7", "PAB", "VINP", "GSP", "VINN", "GSN"],
           ["VREFN", "BN6", "BN7", "VOUTN", "GFN", None, None, None, None, None, "PA", "VREFP"],
           ["VREFN", "BP6", "BP7", "VOUTP", "GFP", None, None, None, None, None, "PA", "VREFP"]),
    spine=["BP6", "BN6", "BP7", "BN7", "VOUTP", "VOUTN", "GFP", "GFN"])
PMOS_GAP = 0.3       # between the two PMOS rows: their n+ tap implant rings 0.38 apart
NMOS_GAP = 0.4       # between banks B and S: their p+ implant rings 0.38 apart


def slice_cell(devices, name, spec):
    """Banks A, B and S stacked, with a spine of met3 lines at the right edge joining their tracks."""
    nheight, pheight = devices["mdac1.NS"].height, devices["mdac1.PS"].height
    rows = [r for part in "sab" for r in (spec[part]["nrow"], spec[part]["prow"])]
    body = MARGIN + OFFSET + (max(len(r) for r in rows) - 1) * COLUMN + 1.1
    xs = {net: body + 0.5 + i * SPINE_PITCH for i, net in enumerate(spec["spine"])}
    width = grid.snap(body + 0.5 + (len(spec["spine"]) - 1) * SPINE_PITCH + 0.65)
    slots_s, slots_a, slots_b = spec["slots"]
    banks = {}
    for part, slots, ph in (("a", slots_a, pheight), ("b", slots_b, pheight), ("s", slots_s, 0.0)):
        taps = {n: xs[n] for n in spec["spine"] if n in slots}
        banks[part] = bank(devices, f"{name}_{part}", spec[part]["nrow"], spec[part]["prow"], slots, FULL, width,
                           taps, nheight, ph)
    (cell_a, info_a), (cell_b, info_b), (cell_s, info_s) = banks["a"], banks["b"], banks["s"]
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(cell_a, (0, 0)))
    yb = grid.snap(info_a["top"] + PMOS_GAP + info_b["top"])        # bank B's y = 0, upside down
    cell.add(gdstk.Reference(cell_b, (0, yb), x_reflection=True))
    ys = grid.snap(yb + NMOS_GAP)
    cell.add(gdstk.Reference(cell_s, (0, ys)))
    wells = [w for w in (info_a["well"], info_b["well"] and (info_b["well"][0], yb - info_b["well"][3],
                                                                   info_b["well"][2], yb - info_b["well"][1]))
             if w]
    if wells:
        grid.rect(cell, NWELL, min(w[0] for w in wells), min(w[1] for w in wells),
                  max(w[2] for w in wells), max(w[3] for w in wells))
    grid.rect(cell, M1, 0, info_a["rails"]["VDD"][0], width, yb - info_b["rails"]["VDD"][0])
    grid.rect(cell, M1, 0, yb + info_b["rails"]["VSS"][0], width, ys + info_s["rails"]["VSS"][1])

    tracks = {"a": info_a["tracks"], "b": {n: yb - y for n, y in info_b["tracks"].items()},
              "s": {n: ys + y for n, y in info_s["tracks"].items()}}
    lines = {}
    for net in spec["spine"]:
        ys_net = [t[net] for t in tracks.values() if net in t]
        lines[net] = (xs[net], min(ys_net), max(ys_net))
        if len(ys_net) > 1:
            grid.wire(cell, M3, [(xs[net], min(ys_net)), (xs[net], max(ys_net))], 0.3)
    vss_a = info_a["rails"]["VSS"]
    vss_mid = (yb + info_b["rails"]["VSS"][0], ys + info_s["rails"]["VSS"][1])
    vdd = (info_a["rails"]["VDD"][0], yb - info_b["rails"]["VDD"][0])
    info = dict(width=width, bottom=vss_a[0], top=ys + info_s["top"], lines=lines, tracks=tracks,
                rails={"VSS": [vss_a, vss_mid], "VDD": [vdd]})
    return cell, info


def row_end(cell, info, x_edge, nets, side=-1):
    """A met3 line past the row's end for each full-width net, joining its tracks in every bank."""
    out = {}
    for i, net in enumerate(nets):
        x = x_edge + side * (0.6 + i * SPINE_PITCH)
        spans = [(t[net] - TRACK_W / 2, t[net] + TRACK_W / 2) for t in info["tracks"].values() if net in t]
        spans += info["rails"].get(net, [])
        ys = [(y0 + y1) / 2 for y0, y1 in spans]
        for (y0, y1), y in zip(spans, ys):
            grid.rect(cell, M1, min(x, x_edge) - 0.16, y0, max(x, x_edge) + 0.16, y1)
            grid.stack(cell, M1, M3, x, y, horizontal=False, slim=True)
        grid.wire(cell, M3, [(x, min(ys)), (x, max(ys))], 0.3)
        out[net] = (x, min(ys), max(ys))
    return out


# ---------------------------------------------------------------- the MIM array

# Half units by array position (row 0 at the top, column 0 at the left). The P side holds the upper two
# rows and the N side the lower two, mirrored; in each, the Cs and Cf halves share the centroid, the two
# Cf halves on the diagonal of the middle columns. A side's top plates join along the row gap between its
# two rows, which every one of its units borders alike: a crossing of the two sides' top plates (as a
# cross-coupled quad needs) gave the Cf halves 0.6 fF more top-to-bottom plate coupling than the Cs halves
# had, a 1 % Cs/Cf error. Names are the bottom-plate nets of spice/mdac1.sp.
# The thermometer units 0 to 5 sit in columns 1, 3, 0, 3, 0, 2, each pair k, 5 - k point-symmetric about the
# side's centre, so that the columns of the units switched at any code stay within one column of centred:
# under a horizontal gradient the worst DAC level is off by one column's step of one unit, against 3.5 in
# columns 0, 0, 1, 2, 3, 3. One is the least that single units in these columns allow.
UNITS = [["BP2", "BP6", "BP5", "BP1"],
         ["BP4", "BP0", "BP7", "BP3"],
         ["BN4", "BN0", "BN7", "BN3"],
         ["BN2", "BN6", "BN5", "BN1"]]
# channel tracks left to right, in the slices' order
CHANNELS = [["BP2", "BN2", "BP4", "BN4"], [],
            ["BP0", "BN0", "BP6", "BN6", "BP7", "BN7", "BP5", "BN5"], [],
            ["BP1", "BN1", "BP3", "BN3"]]
CELL_GAP = 1.14      # capm 1.34 from the next plate (Magic capm.11)
CH_MARGIN = 0.4      # channel track to a plate wider than 3 um (met3.3d)
CH_PITCH = 0.75      # the spine pitch, so that the centre channel drops straight on to the flip slice
CH_W = 0.32
BRIDGE = 1.4         # met4 bridges between top plates, wider than a via4 pad


def array_layout(devices):
    """Centres of the 6 x 6 cells (the outer ring dummies) and the channels' tracks, which lie where
    bottom-plate strips face each other."""
    cu = devices["mdac1.CU"]
    w, h = cu.width, cu.height
    # mirrored cells have the bottom-plate strip on the left
    mirrored = [False, True, False, True, False, True]
    tracks = [len(c) for c in CHANNELS]
    xs = [w / 2]
    chx = []
    for j, n in enumerate(tracks):
        gap = 2 * CH_MARGIN + CH_W + (n - 1) * CH_PITCH if n else CELL_GAP
        left = xs[-1] + w / 2
        chx.append([left + CH_MARGIN + CH_W / 2 + t * CH_PITCH for t in range(n)])
        xs.append(left + gap + w / 2)
    ys = [(5 - i) * (h + CELL_GAP) + h / 2 for i in range(6)]
    return dict(x=[grid.snap(v) for v in xs], y=[grid.snap(v) for v in ys], mirrored=mirrored,
                channels=[[grid.snap(v) for v in c] for c in chx], width=xs[-1] + w / 2, height=ys[0] + h / 2)


def draw_array(cell, devices, x0, y0):
    """The array with its lower-left corner at (x0, y0); returns its bottom-plate track ends, top-plate
    exits and a point on the dummies' VSS."""
    lay = array_layout(devices)
    cu = devices["mdac1.CU"]
    cells = {}
    for i, yc in enumerate(lay["y"]):
        for j, xc in enumerate(lay["x"]):
            cells[i, j] = grid.place(cell, cu, x0 + xc, y0 + yc, mirror=lay["mirrored"][j])
    active = {(i + 1, j + 1): UNITS[i][j] for i in range(4) for j in range(4)}
    side = {k: ("TPP" if n.startswith("BP") else "TPN") for k, n in active.items()}
    dummy = [k for k in cells if k not in active]

    def top(k):
        return cells[k].plates["top"]

    def strip(k):
        return cells[k].plates["bottom"]

    # top-plate bridges; dummies also across channels and to their own strips
    def same(a, b):
        if a in active and b in active:
            return side[a] == side[b]
        return a in dummy and b in dummy

    for (i, j), p in cells.items():
        yc = (p.box[1] + p.box[3]) / 2
        t = top((i, j))
        if (i, j + 1) in cells and same((i, j), (i, j + 1)):
            if lay["mirrored"][j] and not lay["mirrored"][j + 1]:
                grid.rect(cell, M4, t[2] - 0.1, yc - BRIDGE / 2, top((i, j + 1))[0] + 0.1, yc + BRIDGE / 2)
            elif (i, j) in dummy:
                grid.rect(cell, M4, strip((i, j))[2] - 0.1, yc - BRIDGE / 2, strip((i, j + 1))[0] + 0.1,
                          yc + BRIDGE / 2)
        if (i + 1, j) in cells and same((i, j), (i + 1, j)):
            xc = (t[0] + t[2]) / 2
            grid.rect(cell, M4, xc - BRIDGE / 2, top((i + 1, j))[3] - 0.1, xc + BRIDGE / 2, t[1] + 0.1)
        if (i, j) in dummy:
            s = strip((i, j))
            if lay["mirrored"][j]:
                grid.rect(cell, M4, s[2] - 0.1, yc - BRIDGE / 2, t[0] + 0.1, yc + BRIDGE / 2)
            else:
                grid.rect(cell, M4, t[2] - 0.1, yc - BRIDGE / 2, s[0] + 0.1, yc + BRIDGE / 2)

    # bottom plates: met4 jog, met3 track down
    ends = {}
    ybottom = y0 - 0.6
    for c, nets in enumerate(CHANNELS):
        for t, net in enumerate(nets):
            (i, j), = [k for k, n in active.items() if n == net]
            x = x0 + lay["channels"][c][t]
            s = strip((i, j))
            yc = (s[1] + s[3]) / 2
            yj = yc + (1.4 if i in (1, 3) else -1.4)          # away from the row's top-plate path
            grid.rect(cell, M4, min(s[0], x) - 0.1, yj - 0.2, max(s[2], x) + 0.1, yj + 0.2)
            grid.via(cell, M3, M4, x, yj, horizontal=False, slim=True)
            grid.wire(cell, M3, [(x, yj), (x, ybottom)], CH_W)
            ends[net] = (x, ybottom)

    # Each side's top plates along its row gap: met4 only between facing plates, met5 over every strip
    # side and channel (the left end a stub), so that each unit sees the same path beside its plates.
    exits = {}
    xr = x0 + lay["width"] + 0.6
    for net, (i, k) in (("TPP", (1, 2)), ("TPN", (3, 4))):
        y = (top((i, 1))[1] + top((k, 1))[3]) / 2
        xt = [(top((i, j))[0] + top((i, j))[2]) / 2 for j in range(1, 5)]
        for a, b in ((0, 1), (2, 3)):
            grid.rect(cell, M4, xt[a] - 0.5, y - 0.25, xt[b] + 0.5, y + 0.25)
        for x in xt:
            grid.via(cell, M4, M5, x, y)
        for a, b in ((x0 + lay["x"][0] + cu.width / 2 + 0.8, xt[0]), (xt[1], xt[2]), (xt[3], xr)):
            grid.wire(cell, M5, [(a, y), (b, y)], 1.6)
        exits[net] = (xr, y)
    t = top((5, 0))
    return dict(ends=ends, exits=exits, vss=((t[0] + t[2]) / 2, (t[1] + t[3]) / 2), layout=lay,
                box=(x0, y0, x0 + lay["width"], y0 + lay["height"]))


# ---------------------------------------------------------------- fan-out: array channels to the slices' spines

LEVEL = 0.8          # met4 levels in the fan-out band


def fanout_levels(nets):
    """A met4 level for each net, 0 at the top. nets: name -> (x of met3 lines from above, x of lines
    going below). Nets share a level where their met4 stays apart and no two met3 lines meet."""
    level = {}
    span = {n: (min(a + b), max(a + b)) for n, (a, b) in nets.items()}
    order = sorted(nets, key=lambda n: span[n][0] - span[n][1])
    for net in order:
        ups, downs = nets[net]
        for lv in range(len(nets)):
            ok = True
            for other, lo in level.items():
                oups, odowns = nets[other]
                if lo == lv and span[net][0] - 1.0 < span[other][1] and span[other][0] - 1.0 < span[net][1]:
                    ok = False
                elif any(abs(a - d) < 0.7 for a in ups for d in odowns) and lo <= lv:
                    ok = False
                elif any(abs(a - d) < 0.7 for a in oups for d in downs) and lv <= lo:
                    ok = False
                if not ok:
                    break
            if ok:
                level[net] = lv
                break
    return level


def draw_fanout(cell, nets, level, y_top, y_from, y_to):
    """met3 down from y_from to each net's level under y_top, met4 across, met3 on down to y_to."""
    for net, (ups, downs) in nets.items():
        y = y_top - 0.6 - level[net] * LEVEL
        xs = ups + downs
        if len(xs) == 2 and 1e-6 < abs(xs[0] - xs[1]) < 1.0:
            raise ValueError(f"fan-out of {net}: {xs[0]:.3f} to {xs[1]:.3f} is too short a jog")
        for x, y1 in zip(ups, y_from.get(net, [])):
            if y1 is not None:
                grid.wire(cell, M3, [(x, y1), (x, y)], CH_W)
        for x, y1 in zip(downs, y_to[net]):
            grid.wire(cell, M3, [(x, y), (x, y1)], 0.3)
        if max(xs) - min(xs) > 1e-6:
            for x in xs:
                grid.via(cell, M3, M4, x, y, horizontal=(False, True), slim=True)
            grid.wire(cell, M4, [(min(xs), y), (max(xs), y)], 0.4)
    return {net: y_top - 0.6 - lv * LEVEL for net, lv in level.items()}


# ---------------------------------------------------------------- the stage-1 core

# slices left to right: spec, comparator, bottom plates
SLICES = [(CS, 2, ("BP2", "BN2")), (CS, 4, ("BP4", "BN4")), (CS, 0, ("BP0", "BN0")),
          (CF, None, ("BP6", "BN6", "BP7", "BN7")),
          (CS, 5, ("BP5", "BN5")), (CS, 1, ("BP1", "BN1")), (CS, 3, ("BP3", "BN3"))]
LEFT_NETS = ["VSS", "VDD", "VREFN", "VREFP", "PA", "PAB"]
RIGHT_NETS = ["VSS", "VDD", "PA", "PAB", "VINP", "VINN", "GSP", "GSN"]


def draw_slices(cell, devices, x0, y0):
    """The slice row from (x0, y0), with its row ends' lines."""
    cs, cs_info = slice_cell(devices, "mdac1_dac", CS)
    cf, cf_info = slice_cell(devices, "mdac1_flip", CF)
    x = x0
    tops, lines = {}, {}
    for spec, k, nets in SLICES:
        c, info = (cs, cs_info) if spec is CS else (cf, cf_info)
        dy = y0 - info["bottom"]
        cell.add(gdstk.Reference(c, (x, dy)))
        spine = dict(info["lines"])
        if spec is CS:
            spine = {{"BP": nets[0], "BN": nets[1]}.get(n, n + str(k)): v for n, v in spine.items()}
        for net, (lx, ly0, ly1) in spine.items():
            lines[net] = (x + lx, dy + ly0, dy + ly1)
            if net in nets:
                tops[net] = (x + lx, dy + ly1)
        x += info["width"]
    dy = y0 - cs_info["bottom"]
    moved = dict(cs_info, tracks={p: {n: dy + v for n, v in t.items()} for p, t in cs_info["tracks"].items()},
                 rails={n: [(dy + a, dy + b) for a, b in r] for n, r in cs_info["rails"].items()})
    ends = {"left": row_end(cell, moved, x0, LEFT_NETS, -1), "right": row_end(cell, moved, x, RIGHT_NETS, 1)}
    return dict(box=(x0, y0, x, dy + cs_info["top"]), tops=tops, lines=lines, ends=ends)


# ---------------------------------------------------------------- bootstrap generators and the reset switches

COMB = ["VSS", "VDD", "CKB", "CK", "VIN", "G"]     # the generator's ports

# one top-plate reset switch, XMRN being XMRP upside down; the clock's track lies lowest so that its drop
# crosses no other track
RESET = dict(nrow=[("NR", ("TP", "PSE", "VCMI"))], slots=["PSE", "VCMI", "TP"])


def reset_cell(devices):
    width = COLUMN + 3.0
    cell, info = bank(devices, "mdac1_reset", RESET["nrow"], [], RESET["slots"], {"PSE", "VCMI"}, width, {},
                      devices["mdac1.NR"].height, 0.0)
    t = info["tracks"]
    x = width - 0.75
    grid.rect(cell, M1, MARGIN - 0.4, t["TP"] - TRACK_W / 2, x + 0.16, t["TP"] + TRACK_W / 2)
    grid.stack(cell, M1, M4, x, t["TP"])
    return cell, dict(info, tp=(x, t["TP"]), width=width)


def connect_pin(cell, pin, edge, x_line, side=-1):
    """A generator's port out past the cell's edge on met1, then on met2 to a met3 line beside it."""
    px, py = pin
    xv = edge + side * 0.4
    grid.rect(cell, M1, min(px, xv) - 0.16, py - 0.115, max(px, xv) + 0.16, py + 0.115)
    grid.via(cell, M1, M2, xv, py)
    grid.wire(cell, M2, [(xv, py), (x_line, py)], 0.26)
    grid.via(cell, M2, M3, x_line, py, horizontal=(True, False), slim=True)


def line(cell, x, y0, y1):
    grid.wire(cell, M3, [(x, min(y0, y1)), (x, max(y0, y1))], 0.3)


# the OTA's ports that mdac1 only labels
OTA_LABELS = ["VCM", "IB", "PDB", "VC", "GOP", "GON", "GCM", "PRE"]


def transposed(ota_cell, x, y):
    """A reference mirrored about the cell's diagonal, lower-left corner at (x, y), and its point map."""
    (ox0, oy0), _ = ota_cell.bounding_box()
    return gdstk.Reference(ota_cell, (x - oy0, y - ox0), rotation=math.pi / 2, x_reflection=True), \
        lambda px, py: (x - oy0 + py, y - ox0 + px)


def draw(devices: dict, name: str = "mdac1", labels: bool = True, boot=None, ota=None) -> gdstk.Cell:
    """boot and ota: the generator and ota1 drawn without labels, with their pins (drawn here if not given)."""
    from layout import bootsw, ota1
    if boot is None:
        bpins = {}
        boot = (bootsw.draw(devices, labels=False, pins=bpins), bpins)
    if ota is None:
        opins = {}
        ota = (ota1.draw(devices, "ota1", labels=False, pins=opins, boot=boot), opins)
    bs, bpins = boot
    cell = gdstk.Cell(name)
    row = draw_slices(cell, devices, 0.0, 0.0)
    xr = row["box"][2]
    y_row = row["box"][3]
    (bx0, by0), (bx1, by1) = bs.bounding_box()
    bs_h = by1 - by0
    pin_x = {p: (b[0] + b[2]) / 2 - bx0 for p, b in bpins.items()}
    pin_y = {p: (b[1] + b[3]) / 2 - by0 for p, b in bpins.items()}
    (ox0, oy0), (ox1, oy1) = ota[0].bounding_box()
    ota_w, ota_h = oy1 - oy0, ox1 - ox0
    opin = {n: (layer, ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2), b) for n, (layer, b) in ota[1].items()}

    # buses beside the row
    left = {n: v[0] for n, v in row["ends"]["left"].items()}
    right = {n: v[0] for n, v in row["ends"]["right"].items()}
    for i, n in enumerate(["GFN", "VOUTN"]):
        left[n] = grid.snap(-0.6 - (len(LEFT_NETS) + i) * SPINE_PITCH)
    own = {n: grid.snap(xr + 0.6 + (len(RIGHT_NETS) + i) * SPINE_PITCH)
           for i, n in enumerate(RIGHT_NETS + ["PS", "PSB", "VOUTP", "GFP"])}

    # floorplan: the array over the row's left part; the reset switches and the OTA, mirrored about its
    # diagonal so that its inputs face the array, to its right; three generators past the row's right
    # end, the fourth over the array
    lay = array_layout(devices)
    ax = 1.5
    x_gap = grid.snap(ax + lay["width"] + 1.4)                    # VOUTN's line past the array's right capm
    x_reset = x_gap + 0.9
    reset, rinfo = reset_cell(devices)
    x_lines = x_reset + rinfo["width"] + 0.4                       # PSE and VCMI
    x_jog = grid.snap(x_lines + SPINE_PITCH + 1.5)
    x_ota = grid.snap(x_jog + 3.0)
    x_bs = grid.snap(max(own.values()) + 1.0)
    stack = {"XBSP": 0.0, "XBSN": bs_h + 0.5, "XBFP": 2 * (bs_h + 0.5)}

    # the OTA's ports on its lower edge
    def ota_x(net):
        return x_ota - oy0 + opin[net][1][1]

    def ota_y(net):
        return -ox0 + opin[net][1][0]                                 # above the OTA's lower edge

    # fan-out nets and the band's height
    chan_x = {net: ax + lay["channels"][c][t] for c, ch in enumerate(CHANNELS) for t, net in enumerate(ch)}
    nets = {net: ([chan_x[net]], [x]) for net, (x, _) in row["tops"].items()}
    cf = {n: row["lines"][n] for n in ("VOUTP", "VOUTN", "GFP", "GFN")}
    x_outp = grid.snap(ota_x("OUTP"))
    nets["VOUTP"] = ([x_outp], [cf["VOUTP"][0], own["VOUTP"]])
    nets["GFP"] = ([], [cf["GFP"][0], own["GFP"]])
    nets["GFN"] = ([left["GFN"]], [cf["GFN"][0]])
    nets["VOUTN"] = ([x_gap], [cf["VOUTN"][0]])
    nets["VSS"] = ([ota_x("VSS")], [right["VSS"]])
    level = fanout_levels(nets)
    n_levels = max(level.values()) + 1
    y_ota = grid.snap(max(y_row + 4.6 + (n_levels - 1) * LEVEL, stack["XBFP"] + bs_h + 0.6))
    yc = y_ota + (ota_y("INP") + ota_y("INN")) / 2                   # array centred on the inputs
    ay = grid.snap(yc - lay["height"] / 2)

    ref, at = transposed(ota[0], x_ota, y_ota)
    cell.add(ref)
    arr = draw_array(cell, devices, ax, ay)

    # OTA ports down past its edge on met4
    y_esc = y_ota - 0.6
    x, y = at(*opin["OUTP"][1])
    grid.via(cell, M3, M4, x, y)
    grid.wire(cell, M4, [(x_outp, y), (x_outp, y_esc)], 0.4)
    grid.via(cell, M3, M4, x_outp, y_esc, horizontal=(False, True))
    # The clock ports lie over the OTA's VSS strap, so they leave on met4: CK2 (PA) across to the row
    # end's line, CK1 (PS) down under it on met3 and across lower to its own line.
    x, y = at(*opin["CK2"][1])
    grid.wire(cell, M4, [(x, y), (x, y_ota - 1.4), (right["PA"], y_ota - 1.4)], 0.4)
    grid.via(cell, M3, M4, right["PA"], y_ota - 1.4, horizontal=(False, True), slim=True)
    line(cell, right["PA"], row["ends"]["right"]["PA"][2], y_ota - 1.4)
    x, y = at(*opin["CK1"][1])
    grid.wire(cell, M4, [(x, y), (x, y_esc)], 0.4)
    grid.via(cell, M3, M4, x, y_esc, horizontal=(False, True))
    line(cell, x, y_esc, y_ota - 2.2)
    grid.via(cell, M3, M4, x, y_ota - 2.2, horizontal=(False, True), slim=True)
    grid.wire(cell, M4, [(x, y_ota - 2.2), (own["PS"], y_ota - 2.2)], 0.4)
    grid.via(cell, M3, M4, own["PS"], y_ota - 2.2, horizontal=(False, True), slim=True)

    y_from = {net: [arr["ends"][net][1]] for net in row["tops"]}
    y_to = {net: [row["tops"][net][1]] for net in row["tops"]}
    xbfp_y = stack["XBFP"]
    y_from.update(GFN=[None], VOUTN=[None], VOUTP=[y_esc], VSS=[at(*opin["VSS"][1])[1]])
    y_to.update(VOUTP=[cf["VOUTP"][1], xbfp_y + pin_y["VIN"]], GFP=[cf["GFP"][1], xbfp_y + pin_y["G"]],
                GFN=[cf["GFN"][1]], VOUTN=[cf["VOUTN"][1]], VSS=[row["ends"]["right"]["VSS"][2]])
    ylev = draw_fanout(cell, nets, level, y_ota - 3.0, y_from, y_to)

    # dummies to the VSS line on met5
    vx, vy = arr["vss"]
    grid.via(cell, M4, M5, vx, vy)
    grid.wire(cell, M5, [(vx, vy), (left["VSS"], vy)], 1.6)
    grid.stack(cell, M3, M5, left["VSS"], vy)

    # Generators past the row's end connect to their own lines, which meet the row end's lines on met4
    # low in the row: met2 across the row end's lines would meet their via pads.
    conn = {"XBSP": dict(VIN="VINP", G="GSP", CK="PS", CKB="PSB"),
            "XBSN": dict(VIN="VINN", G="GSN", CK="PS", CKB="PSB"),
            "XBFP": dict(VIN="VOUTP", G="GFP", CK="PA", CKB="PAB")}
    reach = {}
    for inst, y in stack.items():
        cell.add(gdstk.Reference(bs, (x_bs - bx0, y - by0)))
        for port in COMB:
            net = conn[inst].get(port, port)
            py = y + pin_y[port]
            connect_pin(cell, (x_bs + pin_x[port], py), x_bs, own[net])
            reach.setdefault(net, []).append(py)
    for i, net in enumerate(RIGHT_NETS):
        yj = 1.0 + i * LEVEL
        x0 = right[net]
        grid.via(cell, M3, M4, x0, yj, horizontal=(False, True), slim=True)
        grid.via(cell, M3, M4, own[net], yj, horizontal=(False, True), slim=True)
        grid.wire(cell, M4, [(x0, yj), (own[net], yj)], 0.4)
        _, ly0, ly1 = row["ends"]["right"][net]
        line(cell, x0, min(ly0, yj), max(ly1, yj))
        reach[net].append(yj)
    reach["PS"].append(y_ota - 2.2)
    for net, ys in reach.items():
        if net not in ("VOUTP", "GFP"):
            line(cell, own[net], min(ys), max(ys))

    # fourth generator to the left bus
    y_fn = grid.snap(ay + lay["height"] + 0.8)
    x_fn = 0.5
    cell.add(gdstk.Reference(bs, (x_fn - bx0, y_fn - by0)))
    for port in COMB:
        net = dict(VIN="VOUTN", G="GFN", CK="PA", CKB="PAB").get(port, port)
        py = y_fn + pin_y[port]
        connect_pin(cell, (x_fn + pin_x[port], py), x_fn, left[net])
        if net in row["ends"]["left"] and net != "VDD":
            line(cell, left[net], row["ends"]["left"][net][1], py)
        elif net == "GFN":
            line(cell, left[net], ylev["GFN"], py)

    # top plates on met5 to the OTA's inputs; the reset switches mirrored about the centre line
    rail = rinfo["rails"]["VSS"]
    r_up = grid.snap(yc + 0.3 - rail[0])                # XMRP's bank origin; XMRN's is its mirror
    r_dn = grid.snap(2 * yc - r_up)
    cell.add(gdstk.Reference(reset, (x_reset, r_up)))
    cell.add(gdstk.Reference(reset, (x_reset, r_dn), x_reflection=True))
    grid.rect(cell, M1, x_reset, r_dn - rail[1], x_reset + rinfo["width"], r_up + rail[1])
    x_in = x_ota - 1.2
    for net, inp, oy, sign in (("TPP", "INN", r_up, 1), ("TPN", "INP", r_dn, -1)):
        ex, ey = arr["exits"][net]
        sx, sy = x_reset + rinfo["tp"][0], oy + sign * rinfo["tp"][1]
        grid.wire(cell, M4, [(sx, sy), (sx, ey)], 0.6)
        grid.via(cell, M4, M5, sx, ey)
        px, py = at(*opin[inp][1])
        grid.wire(cell, M5, [(ex, ey), (x_jog, ey), (x_jog, py), (x_in, py)], 1.6)
        grid.stack(cell, M3, M5, x_in, py)
        grid.wire(cell, M3, [(x_in, py), (px, py)], 0.4)
    # PSE and VCMI lines for both switches
    rlines = {}
    for i, net in enumerate(("PSE", "VCMI")):
        x = x_lines + i * SPINE_PITCH
        ys = [r_up + rinfo["tracks"][net], r_dn - rinfo["tracks"][net]]
        for y in ys:
            grid.rect(cell, M1, x_reset + rinfo["width"] - 0.2, y - TRACK_W / 2, x + 0.16, y + TRACK_W / 2)
            grid.stack(cell, M1, M3, x, y, horizontal=False, slim=True)
        line(cell, x, *ys)
        rlines[net] = (x, min(ys), max(ys))
    # their VSS to the dummies
    vx0 = x_reset + 0.6
    grid.stack(cell, M1, M4, vx0, yc)
    grid.wire(cell, M4, [(vx0, yc), (arr["box"][2] - 3.0, yc)], 0.5)

    # over the top: VOUTN to the gap line and the fourth generator, VDD to the left line
    y_top = grid.snap(max(y_fn + bs_h, y_ota + ota_h) + 0.8)
    x, y = at(*opin["OUTN"][1])
    grid.via(cell, M3, M4, x, y)
    x_outn = grid.snap(x)
    grid.wire(cell, M4, [(x_outn, y), (x_outn, y_top)], 0.4)
    line(cell, x_gap, ylev["VOUTN"], y_top)
    line(cell, left["VOUTN"], y_fn + pin_y["VIN"], y_top)
    for x in (left["VOUTN"], x_gap):
        grid.via(cell, M3, M4, x, y_top, horizontal=(False, True), slim=True)
    grid.wire(cell, M4, [(left["VOUTN"], y_top), (x_outn, y_top)], 0.4)
    # VDD leaves its strap on met4, over the IB line beside it
    y_vdd = y_top + LEVEL
    x, y = at(*opin["VDD"][1])
    grid.via(cell, M3, M4, x, y)
    line(cell, left["VDD"], row["ends"]["left"]["VDD"][1], y_vdd)
    grid.via(cell, M3, M4, left["VDD"], y_vdd, horizontal=(False, True), slim=True)
    grid.wire(cell, M4, [(left["VDD"], y_vdd), (x, y_vdd), (x, y)], 0.4)

    if labels:
        for side in ("left", "right"):
            for net, (x, y0, y1) in row["ends"][side].items():
                if side == "right" and net in LEFT_NETS:
                    continue
                grid.pin(cell, M3, x - 0.15, y0, x + 0.15, y1, net)
        for net in ("PS", "PSB"):
            ys = reach[net]
            grid.pin(cell, M3, own[net] - 0.15, min(ys), own[net] + 0.15, max(ys), net)
        for net in ("TPP", "TPN"):
            x, y = arr["exits"][net]
            grid.pin(cell, M5, x - 1.6, y - 0.8, x, y + 0.8, net)
        for net in [n + str(k) for k in range(6) for n in ("T", "R")] + ["VOUTP", "VOUTN", "GFP", "GFN"]:
            lx, ly0, ly1 = row["lines"][net]
            grid.pin(cell, M3, lx - 0.15, ly0 - 0.3, lx + 0.15, ly1 + 0.3, net)
        for net, (x, y0, y1) in rlines.items():
            grid.pin(cell, M3, x - 0.15, y0, x + 0.15, y1, net)
        for net in OTA_LABELS:
            layer, _, (x0, y0, x1, y1) = opin[net]
            xa, ya = at(x0, y0)
            xb, yb = at(x1, y1)
            grid.pin(cell, layer, xa, ya, xb, yb, net)
    return cell


def write(path: Path, top: gdstk.Cell):
    """The top cell and every cell under it, each name once."""
    lib = gdstk.Library(top.name)
    seen = set()
    for c in [top] + top.dependencies(True):
        if c.name not in seen:
            seen.add(c.name)
            lib.add(c)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))


def build(out: Path, work: Path):
    """bootsw.gds, ota1.gds and mdac1.gds from one Magic run; one unlabelled generator serves both."""
    from layout import bootsw, ota1
    devices = grid.generate({**bootsw.specs(), **ota1.specs(), **specs()}, work)
    write(out / "bootsw.gds", bootsw.draw(devices))
    bpins = {}
    boot = (bootsw.draw(devices, labels=False, pins=bpins), bpins)
    write(out / "ota1.gds", ota1.draw(devices, "ota1", boot=boot))
    write(out / "mdac1.gds", draw(devices, boot=boot))


if __name__ == "__main__":
    root = Path(__file__).resolve().parent.parent
    build(root / "build" / "layout", root / "build" / "layout" / "devices")
