"""mdac1: the stage-1 core, drawn (spice/mdac1.sp)."""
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

# device kinds: generator and parameters; gating PMOS at L = 0.2 for leakage, as in the netlist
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
    """One bank: NMOS on a VSS rail at y = 0, a channel of met1 tracks, PMOS under a VDD rail (none if
    pheight is 0).

    nrow, prow: (kind, (strip 0, gate, strip 1)) left to right; a net in brackets joins the guard ring.
    The shorter row is set half a column over, so that its drops fall between the other row's.
    slots: track nets bottom to top (None: unused). full: nets whose tracks span the whole width, so
    that banks side by side join. taps: net -> x of a via stack from its track up to met3. nheight,
    pheight: the rows' heights, the same in every bank of a row so that tracks and rails line up."""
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

    # supply rails over the guard rings' met1 (0.095 to 0.325 um inside the cells' edges), widened outward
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

# Bank S (top): the input switches of both halves. Bank A (bottom): the GA half and the T complement. Bank B
# (between, upside down): the GB half. The PMOS rows of A and B meet on one VDD rail and one n-well.
SLOTS_S = ["BP", "BN", None, None, "VINP", "GSP", "VINN", "GSN"]
SLOTS_A = ["VREFN", "BN", "GAI", "GAY", "GAX", "T", "R", "TB", "GA", "BP", "PA", "VREFP"]
SLOTS_B = ["VREFN", "BP", "GBI", "GBY", "GBX", "TB", "T", "R", "GB", "BN", "PA", "VREFP"]
FULL = {"VINN", "GSN", "VINP", "GSP", "VREFN", "VREFP", "PA"}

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

# Flip-around halves 6 and 7 of both sides: input switches in bank S, flip switches in A (N side) and B (P side)
CF = dict(
    s=dict(nrow=[("NS", ("VINP", "GSP", "BP6")), ("NS", ("VINN", "GSN", "BN6")),
                 ("NS", ("VINP", "GSP", "BP7")), ("NS", ("VINN", "GSN", "BN7"))], prow=[]),
    a=dict(nrow=[("NS", ("BN6", "GFN", "VOUTN")), ("NS", ("BN7", "GFN", "VOUTN"))], prow=[]),
    b=dict(nrow=[("NS", ("BP6", "GFP", "VOUTP")), ("NS", ("BP7", "GFP", "VOUTP"))], prow=[]),
    slots=(["BP6", "BN6", "BP7", "BN7", "VINP", "GSP", "VINN", "GSN"],
           ["VREFN", "BN6", "BN7", "VOUTN", "GFN", None, None, None, None, None, "PA", "VREFP"],
           ["VREFN", "BP6", "BP7", "VOUTP", "GFP", None, None, None, None, None, "PA", "VREFP"]),
    spine=["BP6", "BN6", "BP7", "BN7", "VOUTP", "VOUTN", "GFP", "GFN"])
PMOS_GAP = 0.3       # between the two PMOS rows: their n+ tap implant rings 0.38 apart
NMOS_GAP = 0.4       # between banks B and S: their p+ implant rings 0.38 apart


def slice_cell(devices, name, spec):
    """Banks A, B (upside down) and S stacked, with a spine of met3 lines at the right edge.

    Returns the cell and a dict: width, bottom and top (the outer rails' edges) and each spine line's
    extent, net -> (x, y from, y to)."""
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
    """Join each full-width net's tracks in the banks of a slice row with a met3 line beyond the row's end.

    x_edge: the row's end; side -1 to the left, +1 to the right. Returns net -> (x, y low, y high)."""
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

# Half units by array position (row 0 at the top, column 0 at the left), 4 x 4 cross-coupled: the P side
# holds the top-left and bottom-right quadrants, the N side the others, so both sides and each side's Cs
# and Cf share the array's centre. The four Cf halves sit at the inner corners. Names are the bottom-plate
# nets of spice/mdac1.sp; the slice that serves each one follows from its channel.
UNITS = [["BP0", "BP2", "BN3", "BN4"],
         ["BP1", "BP6", "BN7", "BN5"],
         ["BN0", "BN6", "BP7", "BP4"],
         ["BN1", "BN2", "BP3", "BP5"]]
# each channel's tracks left to right, in the order of the slices' spine lines below
CHANNELS = [["BP0", "BN0", "BP1", "BN1"], [],
            ["BP2", "BN2", "BP6", "BN6", "BP7", "BN7", "BP3", "BN3"], [],
            ["BP4", "BN4", "BP5", "BN5"]]
CELL_GAP = 1.14      # MIM to MIM where a capm edge faces the other plate (Magic capm.11: 1.34 from capm)
CH_MARGIN = 0.4      # channel track to a plate wider than 3 um (met3.3d)
CH_PITCH = 0.75      # channel tracks: 0.32 um, a slim via3 pad, at the slices' spine pitch
CH_W = 0.32
BRIDGE = 1.0         # met4 bridges between top plates


def array_layout(devices):
    """Columns' x centres and mirroring, rows' y centres, channels' track x, for the 6 x 6 array with its
    ring of dummies. Column 0 and 5, row 0 and 5 are dummies; channels lie where bottom-plate strips face."""
    cu = devices["mdac1.CU"]
    w, h = cu.width, cu.height
    # strip side: mirrored cells have it on the left
    mirrored = [False, True, False, True, False, True]
    tracks = [len(c) for c in CHANNELS]
    xs = [w / 2]
    chx = []
    for j, n in enumerate(tracks):
        gap = 2 * CH_MARGIN + n * CH_W + (n - 1) * CH_PITCH - (n - 1) * CH_W if n else CELL_GAP
        left = xs[-1] + w / 2
        chx.append([left + CH_MARGIN + CH_W / 2 + t * CH_PITCH for t in range(n)])
        xs.append(left + gap + w / 2)
    ys = [(5 - i) * (h + CELL_GAP) + h / 2 for i in range(6)]
    return dict(x=[grid.snap(v) for v in xs], y=[grid.snap(v) for v in ys], mirrored=mirrored,
                channels=[[grid.snap(v) for v in c] for c in chx], width=xs[-1] + w / 2, height=ys[0] + h / 2)


def draw_array(cell, devices, x0, y0):
    """The array with its lower-left corner at (x0, y0).

    Returns net -> (x, y) of each bottom plate's track end at the array's lower edge, the top plates'
    exits on met5 at the right edge (net -> (x, y)), and a VSS point on the dummies' met4."""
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

    # top plates joined on met4: facing plates in a row, and the rows of each quadrant; the dummies
    # likewise, across the channels too, and each dummy's top plate to its own bottom-plate strip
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
            else:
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

    # bottom plates: a met4 jog from each strip into its channel, a met3 track down past the lower edge
    ends = {}
    ybottom = y0 - 0.6
    for c, nets in enumerate(CHANNELS):
        for t, net in enumerate(nets):
            (i, j), = [k for k, n in active.items() if n == net]
            x = x0 + lay["channels"][c][t]
            s = strip((i, j))
            yc = (s[1] + s[3]) / 2
            yj = yc + (1.4 if lay["mirrored"][j] else -1.4)
            grid.rect(cell, M4, min(s[0], x) - 0.1, yj - 0.2, max(s[2], x) + 0.1, yj + 0.2)
            grid.via(cell, M3, M4, x, yj, horizontal=False, slim=True)
            grid.wire(cell, M3, [(x, yj), (x, ybottom)], CH_W)
            ends[net] = (x, ybottom)

    # TPN across the centre on met4 between the middle rows, TPP over it on met5
    a, b = top((2, 3)), top((3, 2))                 # BN7 and BN6
    ygap = (a[1] + b[3]) / 2
    xa, xb = (a[0] + a[2]) / 2, (b[0] + b[2]) / 2
    grid.rect(cell, M4, xa - 0.25, ygap - 0.25, xa + 0.25, a[1] + 0.1)
    grid.rect(cell, M4, xb - 0.25, b[3] - 0.1, xb + 0.25, ygap + 0.25)
    grid.rect(cell, M4, min(xa, xb) - 0.25, ygap - 0.25, max(xa, xb) + 0.25, ygap + 0.25)
    a, b = top((2, 2)), top((3, 3))                 # BP6 and BP7
    ya, yb = (a[1] + a[3]) / 2, (b[1] + b[3]) / 2
    xa, xb = (a[0] + a[2]) / 2, (b[0] + b[2]) / 2
    xm = x0 + (lay["channels"][2][3] + lay["channels"][2][4]) / 2
    for x, y in ((xa, ya), (xb, yb)):
        grid.via(cell, M4, M5, x, y)
    grid.wire(cell, M5, [(xa, ya), (xm, ya), (xm, yb), (xb, yb)], 1.6)

    # exits on met5 to the right: TPN from BN5's plate, TPP from BP4's
    exits = {}
    xr = x0 + lay["width"] + 0.6
    for net, k in (("TPN", (2, 4)), ("TPP", (3, 4))):
        t = top(k)
        x, y = (t[0] + t[2]) / 2, (t[1] + t[3]) / 2
        grid.via(cell, M4, M5, x, y)
        grid.wire(cell, M5, [(x, y), (xr, y)], 1.6)
        exits[net] = (xr, y)
    t = top((5, 0))
    return dict(ends=ends, exits=exits, vss=((t[0] + t[2]) / 2, (t[1] + t[3]) / 2), layout=lay,
                box=(x0, y0, x0 + lay["width"], y0 + lay["height"]))


# ---------------------------------------------------------------- fan-out: array channels to the slices' spines

LEVEL = 0.8          # met4 levels in the fan-out band


def fanout_levels(nets):
    """Give each net a met4 level in the band: nets maps name -> (x above, x below), level 0 at the top.

    A net's met3 comes down at its upper x to its level, crosses on met4, and goes on down at its lower x.
    Levels are shared where the met4 pieces stay apart and no met3 line would meet another's."""
    level = {}
    order = sorted(nets, key=lambda n: -abs(nets[n][0] - nets[n][1]))
    for net in order:
        xa, xs = nets[net]
        for lv in range(len(nets)):
            ok = True
            for other, lo in level.items():
                oa, os = nets[other]
                if lo == lv and min(xa, xs) - 1.0 < max(oa, os) and min(oa, os) - 1.0 < max(xa, xs):
                    ok = False
                # this net's upper line reaches down to lv, the other's lower line up to lo
                if abs(xa - os) < 0.7 and lo <= lv or abs(oa - xs) < 0.7 and lv <= lo:
                    ok = False
                if not ok:
                    break
            if ok:
                level[net] = lv
                break
    return level


def draw_fanout(cell, nets, level, y_top, y_from, y_to):
    """met3 from y_from[net] down to its level, met4 across, met3 on down to y_to[net]. Levels start
    under y_top, 1.6 um below the array's lower plates, so that met3 pads stay 1.34 um from their capm."""
    for net, (xa, xs) in nets.items():
        y = y_top - 0.6 - level[net] * LEVEL
        if 1e-6 < abs(xa - xs) < 1.0:
            raise ValueError(f"fan-out of {net}: {xa:.3f} to {xs:.3f} is too short a jog")
        grid.wire(cell, M3, [(xa, y_from[net]), (xa, y)], CH_W)
        grid.wire(cell, M3, [(xs, y), (xs, y_to[net])], 0.3)
        if abs(xa - xs) > 1e-6:
            grid.via(cell, M3, M4, xa, y, horizontal=(False, True), slim=True)
            grid.via(cell, M3, M4, xs, y, horizontal=(False, True), slim=True)
            grid.wire(cell, M4, [(xa, y), (xs, y)], 0.4)


# ---------------------------------------------------------------- the stage-1 core

# slices left to right: (spec, comparator index or None, bottom-plate nets of its spine lines)
SLICES = [(CS, 0, ("BP0", "BN0")), (CS, 1, ("BP1", "BN1")), (CS, 2, ("BP2", "BN2")),
          (CF, None, ("BP6", "BN6", "BP7", "BN7")),
          (CS, 3, ("BP3", "BN3")), (CS, 4, ("BP4", "BN4")), (CS, 5, ("BP5", "BN5"))]
ROW_NETS = ["VSS", "VDD", "VREFN", "VREFP", "PA", "VINP", "VINN", "GSP", "GSN"]


def draw_slices(cell, devices, x0, y0, labels):
    """The slice row with its left end at x0, the bottom rail's lower edge at y0.

    Returns the row's extent, where each bottom-plate line leaves its top, the Cf slice's other spine lines
    and the row end's lines (net -> (x, y low, y high))."""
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
    top = y0 - cs_info["bottom"] + cs_info["top"]
    ends = row_end(cell, dict(cs_info, tracks={p: {n: y0 - cs_info["bottom"] + v for n, v in t.items()}
                                               for p, t in cs_info["tracks"].items()},
                              rails={n: [(y0 - cs_info["bottom"] + a, y0 - cs_info["bottom"] + b) for a, b in r]
                                     for n, r in cs_info["rails"].items()}), x0, ROW_NETS)
    if labels:
        for net in [n + str(k) for k in range(6) for n in ("T", "R")] + ["VOUTP", "VOUTN", "GFP", "GFN"]:
            lx, ly0, ly1 = lines[net]
            grid.pin(cell, M3, lx - 0.15, ly0 - 0.3, lx + 0.15, ly1 + 0.3, net)
    return dict(box=(x0, y0, x, top), tops=tops, lines=lines, ends=ends)


def draw(devices: dict, name: str = "mdac1", labels: bool = True) -> gdstk.Cell:
    cell = gdstk.Cell(name)
    row = draw_slices(cell, devices, 0.0, 0.0, labels)

    # the array above the row, its centre channel over the flip slice's lines
    lay = array_layout(devices)
    cf_x = row["tops"]["BP6"][0]
    ax = grid.snap(cf_x - lay["channels"][2][CHANNELS[2].index("BP6")])
    nets = {}
    chan_x = {net: ax + lay["channels"][c][t] for c, ch in enumerate(CHANNELS) for t, net in enumerate(ch)}
    for net, (x, _) in row["tops"].items():
        nets[net] = (chan_x[net], x)
    level = fanout_levels(nets)
    band = 1.2 + (max(level.values()) + 1) * LEVEL
    y_row = row["box"][3]
    ay = grid.snap(y_row + band + 1.6)
    arr = draw_array(cell, devices, ax, ay)
    draw_fanout(cell, nets, level, ay - 1.6, {net: y for net, (_, y) in arr["ends"].items()},
                {net: y for net, (_, y) in row["tops"].items()})

    # dummies to the row's VSS line, over the left on met5
    vx, vy = arr["vss"]
    lx, ly0, ly1 = row["ends"]["VSS"]
    grid.via(cell, M4, M5, vx, vy)
    grid.wire(cell, M5, [(vx, vy), (lx, vy)], 1.6)
    grid.stack(cell, M3, M5, lx, vy)
    grid.wire(cell, M3, [(lx, ly1), (lx, vy)], 0.3)

    if labels:
        for net, (x, y0, y1) in row["ends"].items():
            grid.pin(cell, M3, x - 0.15, y0, x + 0.15, y1, net)
        for net, (x, y) in arr["exits"].items():
            grid.pin(cell, M5, x - 1.6, y - 0.8, x, y + 0.8, net)
    return cell
