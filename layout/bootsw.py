"""bootsw: the bootstrap gate generator, drawn (spice/bootsw.sp)."""

import gdstk

from layout import grid
from layout.grid import M1, M2, M3, M4, NWELL

PITCH = 0.5          # channel track pitch
TRACK_W = 0.26       # channel track width: a via1 pad's short side
STUB_W = 0.26        # met2 drop width
GAP = 0.6            # between device cells in a row

DEVICES = {
    # name: generator, params, terminals (strip 0, gate, strip 1); a net in brackets joins the device's guard ring
    "MNBB": ("nfet_01v8", dict(w=2, l=0.15), ("BB", "CKB", "[VSS]")),
    "MNGD": ("nfet_01v8", dict(w=2, l=0.15), ("[VSS]", "CKB", "Z")),
    "MNGC": ("nfet_01v8", dict(w=2, l=0.15), ("Z", "VDD", "G")),
    "MNIN": ("nfet_01v8", dict(w=2, l=0.15), ("VIN", "G", "BB")),
    "MNX1": ("nfet_01v8", dict(w=1, l=0.15), ("BB", "CK", "X")),
    "MNX2": ("nfet_01v8", dict(w=0.42, l=0.15), ("X", "G", "BB")),
    "MPXU": ("pfet_01v8", dict(w=0.84, l=0.2), ("X", "CK", "[VDD]")),
    "MPCHG": ("pfet_01v8", dict(w=3, l=0.2), ("VDD", "G", "[BT]")),
    "MPON": ("pfet_01v8", dict(w=3, l=0.2), ("[BT]", "X", "G")),
}
NROW = ["MNBB", "MNGD", "MNGC", "MNIN", "MNX1", "MNX2"]
PROW = [["MPXU"], ["MPCHG", "MPON"]]          # one n-well each: VDD, BT
TRACKS = ["CKB", "Z", "VDD", "G", "VIN", "BB", "CK", "X", "BT"]
PORTS = ["VDD", "VSS", "VIN", "G", "CK", "CKB"]


def specs():
    out = {}
    for name, (kind, params, _) in DEVICES.items():
        p = dict(params, nf=1)
        p.update(botc=0, viagb=100) if kind.startswith("nfet") else p.update(topc=0, viagt=100)
        out[name] = (kind, p)
    out["XCB"] = ("cap_mim_m3_1", dict(w=14, l=14))
    return out


def draw(devices: dict, name: str = "bootsw", labels: bool = True, pins: dict = None) -> gdstk.Cell:
    """labels: label the ports (False for a copy placed inside another cell); pins, when given, gets each
    port's met1 rectangle in the cell's coordinates."""
    cell = gdstk.Cell(name)
    port = grid.pin if labels else lambda c, layer, x0, y0, x1, y1, net: grid.rect(c, layer, x0, y0, x1, y1)
    if pins is None:
        pins = {}
    place = {}
    drops = {}        # net -> list of (x, y_from, vertical direction to the channel)

    # ---- NMOS row: guard rings' bottoms on y = 0
    x = 0.0
    for n in NROW:
        d = devices[n]
        cx, cy = x - d.box[0], -d.box[1]
        place[n] = (cx, cy)
        x += d.width + GAP
    nrow_top = max(place[n][1] + devices[n].box[3] for n in NROW)
    row_right = x - GAP

    chan0 = nrow_top + 0.45
    ytrack = {net: chan0 + i * PITCH for i, net in enumerate(TRACKS)}
    chan1 = chan0 + (len(TRACKS) - 1) * PITCH

    # ---- PMOS rows: guard rings' bottoms just above the channel
    prow_bot = chan1 + 0.45
    x = 0.0
    wells = []
    for group in PROW:
        x0 = x
        for n in group:
            d = devices[n]
            place[n] = (x - d.box[0], prow_bot - d.box[1])
            x += d.width + GAP
        wells.append((x0, x - GAP))
        x += 1.4 - GAP      # n-wells on different nets: 1.27 um apart
    for (wx0, wx1), group in zip(wells, PROW):
        if len(group) > 1:
            ys = [place[n][1] + devices[n].box[1] for n in group] + [place[n][1] + devices[n].box[3] for n in group]
            grid.rect(cell, NWELL, wx0, min(ys), wx1, max(ys))
    row_right = max(row_right, x)

    # ---- devices and their terminals
    for n, (cx, cy) in place.items():
        d = devices[n]
        cell.add(gdstk.Reference(d.cell, (cx, cy)))
        nets = DEVICES[n][2]
        up = n in NROW                       # NMOS drop up to the channel, PMOS down
        for k, strip in ((0, d.strips[0]), (2, d.strips[1])):
            net = nets[k]
            sx0, sy0, sx1, sy1 = strip
            xc = cx + (sx0 + sx1) / 2
            if net.startswith("["):
                ring = d.ring[0]
                if up:
                    grid.rect(cell, M1, cx + sx0, cy + ring[3] - 0.05, cx + sx1, cy + sy0 + 0.05)
                else:
                    grid.rect(cell, M1, cx + sx0, cy + sy1 - 0.05, cx + sx1, cy + ring[1] + 0.05)
                continue
            yv = cy + (sy1 - 0.16 if up else sy0 + 0.16)
            grid.via(cell, M1, M2, xc, yv, horizontal=False)
            drops.setdefault(net, []).append((xc, yv))
        # gate: jog on met1 past the right-hand strip, then drop
        gx0, gy0, gx1, gy1 = d.gates[0]
        gyc = cy + (gy0 + gy1) / 2
        gxs = cx + d.strips[-1][2] + 0.32
        grid.rect(cell, M1, cx + gx0, gyc - 0.13, gxs + 0.16, gyc + 0.13)
        grid.via(cell, M1, M2, gxs, gyc, horizontal=True)
        drops.setdefault(nets[1], []).append((gxs, gyc))

    # ---- rails on the guard rings' met1
    for row, nets in ((NROW, None),) + tuple((g, None) for g in PROW):
        xs = [place[n][0] + devices[n].ring[0][0] for n in row] + [place[n][0] + devices[n].ring[0][2] for n in row]
        y0 = place[row[0]][1] + devices[row[0]].ring[0][1]
        y1 = place[row[0]][1] + devices[row[0]].ring[0][3]
        grid.rect(cell, M1, min(xs), y0, max(xs), y1)
    vss_rail = (place[NROW[0]][1] + devices[NROW[0]].ring[0][1], place[NROW[0]][1] + devices[NROW[0]].ring[0][3])

    # BT ring to its track, VDD ring to its track: met2 drops beside the wells
    for group, net in ((PROW[1], "BT"), (PROW[0], "VDD")):
        n = group[-1]
        cx, cy = place[n]
        d = devices[n]
        xr = cx + d.box[2] + 0.3
        yr = cy + (d.ring[0][1] + d.ring[0][3]) / 2
        grid.rect(cell, M1, cx + d.ring[0][2] - 0.1, cy + d.ring[0][1], xr, cy + d.ring[0][3])
        grid.via(cell, M1, M2, xr, yr, horizontal=True)
        drops.setdefault(net, []).append((xr, yr))

    # ---- boot capacitor right of the rows, its plates on BT (top) and BB (bottom)
    cap = devices["XCB"]
    capx = row_right + 3.0 - cap.box[0]
    capy = (chan0 + chan1) / 2
    cell.add(gdstk.Reference(cap.cell, (capx, capy)))
    top = cap.plates["top"]
    track_end = row_right + 0.6

    # ---- channel: one met1 track per net, drops on met2
    for net, pts in drops.items():
        y = ytrack[net]
        xs = [p[0] for p in pts]
        for px, py in pts:
            grid.wire(cell, M2, [(px, py), (px, y)], STUB_W)
            grid.via(cell, M1, M2, px, y, horizontal=True)
        x1 = max(xs)
        if net in ("BT", "BB"):
            x1 = track_end
        grid.wire(cell, M1, [(min(xs), y), (x1, y)], TRACK_W)

    # BT on met4 into the capacitor's top plate; BB on met4 round its lower edge to the bottom plate's strip.
    # met3 of other nets stays 1.4 um from the bottom plate (capm.11).
    y = ytrack["BT"]
    grid.stack(cell, M1, M4, track_end, y)
    grid.wire(cell, M4, [(track_end, y), (capx + top[0] + 0.3, y)], 0.4)
    y = ytrack["BB"]
    bot = cap.plates["bottom"]
    ylow = capy + cap.box[1] - 0.6
    xs = capx + (bot[0] + bot[2]) / 2
    grid.stack(cell, M1, M4, track_end, y)
    grid.wire(cell, M4, [(track_end, y), (track_end, ylow), (xs, ylow), (xs, capy + bot[1] + 0.3)], 0.4)

    # ---- ports on the tracks' left ends (VSS on its rail)
    for net in PORTS:
        if net == "VSS":
            x0 = place[NROW[0]][0] + devices[NROW[0]].ring[0][0]
            box = (x0, vss_rail[0], x0 + 0.6, vss_rail[1])
        else:
            y = ytrack[net]
            xs = min(p[0] for p in drops[net])
            box = (xs - 0.13, y - TRACK_W / 2, xs + 0.47, y + TRACK_W / 2)
        port(cell, M1, *box, net)
        pins[net] = box
    return cell
