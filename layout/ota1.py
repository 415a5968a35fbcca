"""ota1: the stage-1 OTA with its CMFB, wake timer and bootstrap generators, drawn (spice/ota1.sp)."""
import math
from dataclasses import dataclass, field

import gdstk

from layout import bootsw, grid
from layout.grid import M1, M2, M3, M4, NWELL

PITCH = 0.5          # channel track pitch
TRACK_W = 0.26       # channel track width: a via1 pad's short side
STUB_W = 0.26        # met2 drop width
GAP = 0.6            # between device cells in a row
WELL_GAP = 1.4       # between n-wells on different nets (nwell.2a 1.27)
CHANNEL_EDGE = 0.45  # device row to its first track
WIRE_W = 0.5         # met3 and met4 between banks, as wide as a via pad
COLUMN = 0.9         # met3 columns and met4 lines: a 0.5 via pad, spacing and half a wire
CAPM_CLEAR = 1.6     # met3 of another net to a MIM cell's edge (capm.11, 1.34 from the capacitor)
MIM_GAP = 1.4        # between MIM cells
SUPPLY_W = 1.0


def fingers(source, drain, nf):
    """Strip nets of an nf-finger device, left to right."""
    return [source if k % 2 == 0 else drain for k in range(nf + 1)]


# name: generator, params (w per finger), strip nets left to right, gate net (one, or one per finger), side of
# the gate's drop. "[NET]" ties a strip to the guard ring (the body); "[NET]+" also drops it to its track.
# Fingers are as wide as the schematic's: the models are binned by finger width, so narrower fingers would
# move the mirrors' ratios (netgen merges fingers either way).
CORE = {
    "MP6A": ("pfet_01v8", dict(w=15, l=0.5, nf=8), fingers("[VDD]", "OUTP", 8), "IB", "left"),
    # the tail in two halves on either side of the pair
    "MPTA": ("pfet_01v8", dict(w=14, l=0.5, nf=3), fingers("[VDD]", "T", 3), "IB", "left"),
    # X's source beside the pair, so that X stays short (its pole is in the CM loop), and the bias diode
    "MPI": ("pfet_01v8", dict(w=6, l=0.5, nf=2), fingers("[VDD]", "X", 2), "VC", "right"),
    # MP1A (fingers 2, 3, 8, 9) and MP1B (4 to 7) in one diffusion, common centroid, n-well on T. A dummy
    # finger at each end, gate on T, keeps both halves off the diffusion's ends; netgen drops it as shorted.
    "MP1": ("pfet_01v8", dict(w=6, l=0.3, nf=10),
            ["[T]", "[T]", "V1P", "[T]+", "V1N", "[T]", "V1N", "[T]+", "V1P", "[T]", "[T]"],
            ["[T]", "INP", "INP", "INN", "INN", "INN", "INN", "INP", "INP", "[T]"], None),
    "MPD": ("pfet_01v8", dict(w=6, l=0.5, nf=1), ["IB", "[VDD]"], "IB", "left"),
    "MPTB": ("pfet_01v8", dict(w=14, l=0.5, nf=3), fingers("[VDD]", "T", 3)[::-1], "IB", "right"),
    "MP6B": ("pfet_01v8", dict(w=15, l=0.5, nf=8), fingers("[VDD]", "OUTN", 8), "IB", "right"),
    "RZA": ("res_high_po_0p69", dict(w=0.69, l=1.45), ["MA", "V1P"], None, None),
    "MN5A": ("nfet_01v8", dict(w=8.5, l=0.5, nf=2), fingers("[VSS]", "OUTP", 2), "V1P", "left"),
    "MN3A": ("nfet_01v8", dict(w=3, l=0.5, nf=2), fingers("[VSS]", "V1P", 2), "X", "left"),
    "MND": ("nfet_01v8", dict(w=2.06, l=0.5, nf=1), ["X", "[VSS]"], "X", "right"),
    "MNPX": ("nfet_01v8", dict(w=0.42, l=0.15, nf=1), ["X", "[VSS]"], "PD", "right"),
    "MN3B": ("nfet_01v8", dict(w=3, l=0.5, nf=2), fingers("[VSS]", "V1N", 2), "X", "right"),
    "MN5B": ("nfet_01v8", dict(w=8.5, l=0.5, nf=2), fingers("[VSS]", "OUTN", 2), "V1N", "right"),
    "RZB": ("res_high_po_0p69", dict(w=0.69, l=1.45), ["MB", "V1N"], None, None),
}
# MPD is 0.79 narrower than MPI: the space after it keeps the pair on the axis
CORE_PROW = ["MP6A", "MPTA", "MPI", WELL_GAP, "MP1", WELL_GAP, "MPD", GAP + 0.79, "MPTB", "MP6B"]
CORE_NROW = ["RZA", "MN5A", "MN3A", "MND", "MNPX", "MN3B", "MN5B", "RZB"]
CORE_ANCHORS = (None, ("MP6A", "MP6B"))
# top (PMOS side) to bottom; nets on one line share a track
CORE_TRACKS = [["IB"], ["VC"], ["T"], ["INP"], ["INN"], ["OUTP", "OUTN"], ["V1P"], ["V1N"], ["X"], ["PD"]]
CORE_MIRROR = [("INP", "INN"), ("V1P", "V1N")]

# SC CMFB (P side left, N side right, mirrored) with the phase complements between; the wake timer and the
# power-down pulls at the ends
CMFB = {
    "SOP": ("nfet_01v8", dict(w=0.84, l=0.15, nf=1), ["OUTP", "AP"], "GOP", "right"),
    "SCP": ("nfet_01v8", dict(w=0.84, l=0.15, nf=1), ["AP", "VCM"], "GCM", "right"),
    "TVPN": ("nfet_01v8", dict(w=0.84, l=0.15, nf=1), ["VC", "BP"], "CK2", "right"),
    "TBPN": ("nfet_01v8", dict(w=0.84, l=0.15, nf=1), ["BP", "IB"], "CK1", "right"),
    "TPPN": ("nfet_01v8", dict(w=0.84, l=0.15, nf=1), ["BP", "DP"], "PRE", "right"),
    "XI2N": ("nfet_01v8", dict(w=0.84, l=0.15, nf=1), ["C2B", "[VSS]"], "CK2", "right"),
    "XI1N": ("nfet_01v8", dict(w=0.84, l=0.15, nf=1), ["[VSS]", "C1B"], "CK1", "left"),
    "TPNN": ("nfet_01v8", dict(w=0.84, l=0.15, nf=1), ["DN", "BN"], "PRE", "left"),
    "TBNN": ("nfet_01v8", dict(w=0.84, l=0.15, nf=1), ["IB", "BN"], "CK1", "left"),
    "TVNN": ("nfet_01v8", dict(w=0.84, l=0.15, nf=1), ["BN", "VC"], "CK2", "left"),
    "SCN": ("nfet_01v8", dict(w=0.84, l=0.15, nf=1), ["VCM", "AN"], "GCM", "left"),
    "SON": ("nfet_01v8", dict(w=0.84, l=0.15, nf=1), ["AN", "OUTN"], "GON", "left"),
    "XIP2": ("nfet_01v8", dict(w=0.42, l=0.15, nf=1), ["PD", "[VSS]"], "PDB", "right"),
    "MNTR": ("nfet_01v8", dict(w=0.42, l=0.15, nf=1), ["T1", "[VSS]"], "PD", "right"),
    "XIT2": ("nfet_01v8", dict(w=0.42, l=1, nf=1), ["T2", "[VSS]"], "T1", "right"),
    "XIT4": ("nfet_01v8", dict(w=0.42, l=0.15, nf=1), ["PREB", "[VSS]"], "T2", "right"),
    "XCI4": ("nfet_01v8", dict(w=0.42, l=0.15, nf=1), ["[VSS]", "NC2"], "PREB", "right"),
    "XCI3": ("nfet_01v8", dict(w=0.42, l=0.15, nf=1), ["NC2", "PRE"], "CK1", "right"),
    "XIT6": ("nfet_01v8", dict(w=0.42, l=0.15, nf=1), ["PREN", "[VSS]"], "PRE", "right"),
    "MPPD": ("pfet_01v8", dict(w=0.84, l=0.15, nf=1), ["IB", "[VDD]"], "PDB", "right"),
    "TVPP": ("pfet_01v8", dict(w=0.84, l=0.15, nf=1), ["VC", "BP"], "C2B", "right"),
    "TBPP": ("pfet_01v8", dict(w=0.84, l=0.15, nf=1), ["BP", "IB"], "C1B", "right"),
    "TPPP": ("pfet_01v8", dict(w=0.84, l=0.15, nf=1), ["BP", "DP"], "PREN", "right"),
    "XI2P": ("pfet_01v8", dict(w=1.68, l=0.15, nf=1), ["C2B", "[VDD]"], "CK2", "right"),
    "XI1P": ("pfet_01v8", dict(w=1.68, l=0.15, nf=1), ["[VDD]", "C1B"], "CK1", "left"),
    "TPNP": ("pfet_01v8", dict(w=0.84, l=0.15, nf=1), ["DN", "BN"], "PREN", "left"),
    "TBNP": ("pfet_01v8", dict(w=0.84, l=0.15, nf=1), ["IB", "BN"], "C1B", "left"),
    "TVNP": ("pfet_01v8", dict(w=0.84, l=0.15, nf=1), ["BN", "VC"], "C2B", "left"),
    "XIP1": ("pfet_01v8", dict(w=0.84, l=0.15, nf=1), ["PD", "[VDD]"], "PDB", "right"),
    "MPTM": ("pfet_01v8", dict(w=0.84, l=2, nf=1), ["T1", "[VDD]"], "IB", "right"),
    "XIT1": ("pfet_01v8", dict(w=0.42, l=1, nf=1), ["T2", "[VDD]"], "T1", "right"),
    "XIT3": ("pfet_01v8", dict(w=0.84, l=0.15, nf=1), ["PREB", "[VDD]"], "T2", "right"),
    "XCI1": ("pfet_01v8", dict(w=0.84, l=0.15, nf=1), ["[VDD]", "NC1"], "PREB", "right"),
    "XCI2": ("pfet_01v8", dict(w=0.84, l=0.15, nf=1), ["NC1", "PRE"], "C1B", "right"),
    "MPRS": ("pfet_01v8", dict(w=0.42, l=0.2, nf=1), ["PRE", "[VDD]"], "PDB", "right"),
    "XIT5": ("pfet_01v8", dict(w=0.84, l=0.15, nf=1), ["PREN", "[VDD]"], "PRE", "right"),
    "MPPC": ("pfet_01v8", dict(w=0.84, l=0.2, nf=1), ["VC", "[VDD]"], "PDB", "right"),
}
CMFB_NROW = ["XIP2", "MNTR", "XIT6", "SOP", "SCP", "TVPN", "TBPN", "TPPN", "XI2N", "XI1N", "TPNN", "TBNN",
             "TVNN", "SCN", "SON", "XIT2", "XIT4", "XCI4", "XCI3"]
CMFB_PROW = ["MPPC", "MPPD", "XIP1", "TVPP", "TBPP", "TPPP", "XI2P", "XI1P", "TPNP", "TBNP", "TVNP",
             "MPTM", "XIT1", "XIT3", "XCI1", "XCI2", "MPRS", "XIT5"]
CMFB_ANCHORS = (("SOP", "SON"), ("TVPP", "TVNP"))
CMFB_TRACKS = [["PDB"], ["PREN"], ["DP", "DN", "NC1"], ["C1B"], ["C2B"], ["IB"], ["PRE"], ["CK1"], ["CK2"],
               ["BP", "BN"], ["VC"], ["T1"], ["PD"], ["AP", "GCM", "AN", "PREB"],
               ["GOP", "VCM", "GON", "T2", "NC2"], ["OUTP", "OUTN"]]
CMFB_MIRROR = [("AP", "AN"), ("BP", "BN"), ("DP", "DN"), ("GOP", "GON"), ("OUTP", "OUTN")]

CAPS = {
    "CMA": 10.7, "CMB": 10.7,
    "CCP": 4.5, "CCN": 4.5, "CSP": 3.2, "CSN": 3.2, "CPP": 9, "CPN": 9, "CVC": 16, "CT": 7.5,
}

# the three bootstrap generators: ports to nets (VSS and VDD as named)
BOOT = {
    "XBOP": dict(VIN="OUTP", G="GOP", CK="CK2", CKB="C2B"),
    "XBCM": dict(VIN="VCM", G="GCM", CK="CK1", CKB="C1B"),
    "XBON": dict(VIN="OUTN", G="GON", CK="CK2", CKB="C2B"),
}
# met4 lines between the CMFB bank and the generators, bottom first; nets on one line share it
LINES = [["OUTP", "OUTN"], ["VSS"], ["GOP", "GON"], ["CK2"], ["C2B"], ["CK1"], ["C1B"], ["VCM"], ["GCM"],
         ["PDB"]]

DEVICES = dict(CORE, **CMFB)


def specs():
    out = {}
    for name, (kind, params, *_) in DEVICES.items():
        p = dict(params)
        if kind.startswith("nfet"):
            p.update(botc=0, viagb=100)
        elif kind.startswith("pfet"):
            p.update(topc=0, viagt=100)
        else:
            p.update(viagb=100)
        out["ota1." + name] = (kind, p)
    for name, size in CAPS.items():
        out["ota1." + name] = ("cap_mim_m3_1", dict(w=size, l=size))
    return out


# ---------------------------------------------------------------- banks: an NMOS row, a channel, a PMOS row

@dataclass
class Bank:
    place: dict = field(default_factory=dict)     # device -> (cx, cy)
    drops: dict = field(default_factory=dict)     # net -> [(x, y, via along x)] on met2, taken to the net's track
    ytrack: dict = field(default_factory=dict)
    span: dict = field(default_factory=dict)      # net -> [x0, x1] of its track
    nrail: tuple = ()
    prail: tuple = ()
    left: float = 0.0
    right: float = 0.0
    ntop: float = 0.0                             # top of the NMOS row
    pbottom: float = 0.0                          # bottom of the PMOS row
    top: float = 0.0
    met2: list = field(default_factory=list)


def _gate_runs(gates):
    """Consecutive fingers on one gate net: [(net, first, last)]."""
    runs = []
    for k, net in enumerate(gates):
        if runs and runs[-1][0] == net:
            runs[-1][2] = k
        else:
            runs.append([net, k, k])
    return runs


def _device(cell, bank, d, name, spec, cx, cy, up):
    """Place one device and take each of its terminals to the channel (up: the channel is above)."""
    kind, params, nets, gate, side = spec
    cell.add(gdstk.Reference(d.cell, (cx, cy)))
    bank.place[name] = (cx, cy)

    if kind.startswith("res"):
        # the head nearer the channel drops to its track, the other is left to the caller
        sx0, sy0, sx1, sy1 = d.strips[1] if up else d.strips[0]
        yv = cy + (sy1 - 0.16 if up else sy0 + 0.16)
        grid.via(cell, M1, M2, cx + (sx0 + sx1) / 2, yv, horizontal=False)
        bank.drops.setdefault(nets[1], []).append((cx + (sx0 + sx1) / 2, yv, False))
        return

    ring = d.ring[0]
    free = []                              # ring-only strips: room for a gate via beside them
    for strip, net in zip(d.strips, nets):
        sx0, sy0, sx1, sy1 = strip
        xc = cx + (sx0 + sx1) / 2
        if net.startswith("["):
            if up:
                grid.rect(cell, M1, cx + sx0, cy + ring[3] - 0.05, cx + sx1, cy + sy0 + 0.05)
            else:
                grid.rect(cell, M1, cx + sx0, cy + sy1 - 0.05, cx + sx1, cy + ring[1] + 0.05)
            if not net.endswith("+"):
                free.append(xc)
                continue
            net = net[1:net.index("]")]
        yv = cy + (sy1 - 0.16 if up else sy0 + 0.16)
        grid.via(cell, M1, M2, xc, yv, horizontal=False)
        bank.drops.setdefault(net, []).append((xc, yv, False))

    # gate pads of one net joined by a met1 bar, its via over a ring-only strip or past the outer strip
    gates = gate if isinstance(gate, list) else [gate] * len(d.gates)
    nf = len(d.gates)
    for net, k0, k1 in _gate_runs(gates):
        gx0, gy0 = d.gates[k0][0], d.gates[k0][1]
        gx1, gy1 = d.gates[k1][2], d.gates[k1][3]
        gyc = cy + (gy0 + gy1) / 2
        if net.startswith("["):
            # a dummy finger at the device's end: its gate pad on to the outer strip, which is on the ring
            sx0, sy0, sx1, sy1 = d.strips[0] if k0 == 0 else d.strips[-1]
            grid.rect(cell, M1, cx + sx0, cy + min(gy0, sy0), cx + sx1, cy + max(gy1, sy1))
            grid.rect(cell, M1, cx + min(sx0, gx0), cy + gy0, cx + max(sx1, gx1), cy + gy1)
            continue
        # a via at pad level sits inside the run or past the device's end, clear of other nets' pads
        inside = [cx + (d.strips[j][0] + d.strips[j][2]) / 2 for j in range(nf + 1)
                  if k0 < j <= k1 or (j == 0 and k0 == 0) or (j == nf and k1 == nf - 1)]
        near = [x for x in free if any(abs(x - xi) < 1e-6 for xi in inside)] if nf > 1 else []
        beside = [x for x in free if cx + gx0 - 0.5 <= x <= cx + gx1 + 0.5] if nf > 1 else []
        if not near and beside:
            # a run between other nets' pads: its via goes below the pads, on the ring-only strip beside it
            xv = beside[0]
            pad = d.gates[k0] if abs(xv - cx - gx0) <= abs(xv - cx - gx1) else d.gates[k1]
            yv = cy + (gy1 + 0.29 if up else gy0 - 0.29)
            grid.rect(cell, M1, cx + gx0, cy + gy0, cx + gx1, cy + gy1)
            grid.rect(cell, M1, cx + pad[0], yv, cx + pad[2], gyc)
            grid.rect(cell, M1, min(xv - 0.16, cx + pad[0]), yv - 0.13, max(xv + 0.16, cx + pad[2]), yv + 0.13)
            grid.via(cell, M1, M2, xv, yv, horizontal=True)
            bank.drops.setdefault(net, []).append((xv, yv, True))
            continue
        if near:
            xv = near[0] if side != "right" else near[-1]
        elif side == "left":
            xv = cx + d.strips[0][0] - 0.32
        else:
            xv = cx + d.strips[-1][2] + 0.32
        grid.rect(cell, M1, min(cx + gx0, xv - 0.16), gyc - 0.115, max(cx + gx1, xv + 0.16), gyc + 0.115)
        grid.via(cell, M1, M2, xv, gyc, horizontal=True)
        bank.drops.setdefault(net, []).append((xv, gyc, True))


def _row(devices, order, centre, anchor, gap):
    """x of each device's centre in a row, left to right, the row (or the span from anchor[0] to anchor[1])
    centred on `centre`; a number in the order is the space to the next device."""
    x = 0.0
    out = []
    edges = {}
    for item in order:
        if not isinstance(item, str):
            x += item - gap
            continue
        d = devices["ota1." + item]
        out.append((item, x - d.box[0]))
        edges[item] = (x, x + d.width)
        x += d.width + gap
    first, last = anchor if anchor else (out[0][0], out[-1][0])
    shift = centre - (edges[first][0] + edges[last][1]) / 2
    return [(n, grid.snap(cx + shift)) for n, cx in out]


def draw_bank(cell, devices, table, nrow, prow, tracks, y0, centre=0.0, anchors=(None, None), mirror=(),
              gap=GAP, low=()):
    """An NMOS row on a VSS rail at y0, a channel of met1 tracks (listed top first), a PMOS row under a VDD
    rail. A PMOS whose n-well is not VDD sits on the row's bottom, apart from the rail; so does a short one
    named in `low`, its guard ring strapped up to the rail, to keep its drops short."""
    bank = Bank()
    nplace = _row(devices, nrow, centre, anchors[0], gap)
    pplace = _row(devices, prow, centre, anchors[1], gap)

    ntop = y0 + max(devices["ota1." + n].height for n, _ in nplace)
    chan0 = ntop + CHANNEL_EDGE
    for i, line in enumerate(tracks):
        for net in line:
            bank.ytrack[net] = chan0 + (len(tracks) - 1 - i) * PITCH
    pbottom = chan0 + (len(tracks) - 1) * PITCH + CHANNEL_EDGE
    ptop = pbottom + max(devices["ota1." + n].height for n, _ in pplace)
    bank.ntop, bank.pbottom, bank.top = ntop, pbottom, ptop

    for n, x in nplace:
        d = devices["ota1." + n]
        _device(cell, bank, d, n, table[n], x, y0 - d.box[1], True)
    wells = []
    for n, x in pplace:
        d = devices["ota1." + n]
        body = [s for s in table[n][2] if s.startswith("[")]
        if body and body[0].strip("[]+") != "VDD":
            cy = pbottom - d.box[1]
        else:
            cy = (pbottom - d.box[1]) if n in low else (ptop - d.box[3])
            wells.append((x + d.box[0], cy + d.box[1], x + d.box[2], cy + d.box[3]))
        _device(cell, bank, d, n, table[n], x, cy, False)
        if n in low:
            r = d.ring[0]
            grid.rect(cell, M1, x + r[0], cy + r[1], x + r[2], ptop - d.box[3] + r[3])
    edges = [x + devices["ota1." + n].box[k] for n, x in nplace + pplace for k in (0, 2)]
    bank.left, bank.right = min(edges), max(edges)

    # VDD wells closer than WELL_GAP merge into one rectangle
    wells.sort()
    group = [list(wells[0])]
    for w in wells[1:]:
        if w[0] - group[-1][2] < WELL_GAP - 0.01:
            g = group[-1]
            group[-1] = [g[0], min(g[1], w[1]), max(g[2], w[2]), max(g[3], w[3])]
        else:
            group.append(list(w))
    for g in group:
        grid.rect(cell, NWELL, *g)

    # rails on the guard rings' met1
    for placed, up in ((nplace, True), (pplace, False)):
        rings = []
        for n, x in placed:
            d = devices["ota1." + n]
            cy = bank.place[n][1]
            if not up and cy + d.box[3] < ptop - 0.01:
                continue
            r = d.ring[0]
            rings.append(tuple(grid.snap(v) for v in (x + r[0], cy + r[1], x + r[2], cy + r[3])))
        if len({(r[1], r[3]) for r in rings}) != 1:
            raise ValueError(f"rings of one row on different lines: {sorted({(r[1], r[3]) for r in rings})}")
        rail = (min(r[0] for r in rings), rings[0][1], max(r[2] for r in rings), rings[0][3])
        grid.rect(cell, M1, *rail)
        if up:
            bank.nrail = rail
        else:
            bank.prail = rail

    for net, pts in bank.drops.items():
        if net not in bank.ytrack:
            raise ValueError(f"no track for {net}")
        xs = [p[0] for p in pts]
        bank.span[net] = [min(xs), max(xs)]
    # a differential pair's tracks are drawn as mirror images
    for a, b in mirror:
        sa, sb = list(bank.span[a]), list(bank.span[b])
        bank.span[a] = [min(sa[0], 2 * centre - sb[1]), max(sa[1], 2 * centre - sb[0])]
        bank.span[b] = [min(sb[0], 2 * centre - sa[1]), max(sb[1], 2 * centre - sa[0])]
    _check(bank)
    return bank


def _met2(bank):
    """Met2 of every drop as (net, x0, y0, x1, y1): the wire, the pad where it starts, the via on its track."""
    out = []
    for net, pts in bank.drops.items():
        t = bank.ytrack[net]
        for x, y, along in pts:
            ex, ey = (0.16, 0.13) if along else (0.13, 0.16)
            out.append((net, x - STUB_W / 2, min(y, t) - STUB_W / 2, x + STUB_W / 2, max(y, t) + STUB_W / 2))
            out.append((net, x - ex, y - ey, x + ex, y + ey))
            out.append((net, x - 0.16, t - 0.13, x + 0.16, t + 0.13))
    return out


def _apart(a, b, space):
    return a[1] >= b[3] + space - 1e-6 or b[1] >= a[3] + space - 1e-6 or \
        a[2] >= b[4] + space - 1e-6 or b[2] >= a[4] + space - 1e-6


def _check(bank):
    """Drops of different nets closer than the met2 spacing."""
    rects = _met2(bank)
    for i, a in enumerate(rects):
        for b in rects[i + 1:]:
            if a[0] != b[0] and not _apart(a, b, 0.14):
                raise ValueError(f"drops of {a[0]} and {b[0]} too close at x {a[1]:.3f}, y {a[2]:.3f}")
    bank.met2 = rects


def finish_bank(cell, bank):
    """Tracks with their drops. Drops of one net closer than a via pitch share one via and are joined on met2."""
    for net, pts in bank.drops.items():
        y = bank.ytrack[net]
        wires = sorted((px, min(py, y) - STUB_W / 2, max(py, y) + STUB_W / 2) for px, py, _ in pts)
        for px, y0, y1 in wires:
            grid.rect(cell, M2, px - STUB_W / 2, y0, px + STUB_W / 2, y1)
        vias = []
        for (xa, a0, a1), (xb, b0, b1) in zip(wires, wires[1:]):
            lo, hi = max(a0, b0), min(a1, b1)
            if xb - xa < STUB_W + 0.3 and hi > lo - 0.01:
                grid.rect(cell, M2, xa, lo, xb, hi)
        for px, *_ in wires:
            if not vias or px - vias[-1] >= 0.4:
                grid.via(cell, M1, M2, px, y, horizontal=True)
                vias.append(px)
    by_y = {}
    for net, (x0, x1) in bank.span.items():
        y = bank.ytrack[net]
        grid.wire(cell, M1, [(x0, y), (x1, y)], TRACK_W)
        by_y.setdefault(y, []).append((x0, x1, net))
    for y, spans in by_y.items():
        spans.sort()
        for (a0, a1, na), (b0, b1, nb) in zip(spans, spans[1:]):
            if b0 - a1 < 0.6:
                raise ValueError(f"tracks {na} and {nb} overlap at y {y:.2f}")


# ---------------------------------------------------------------- wiring between banks

class Router:
    """Met3 columns between banks, each at its own x, and the vias that take them down to a bank's track."""

    def __init__(self, cell):
        self.cell = cell
        self.columns = []          # (x, y0, y1, net)

    def clear(self, net, x, y0, y1, space=COLUMN):
        y0, y1 = sorted((y0, y1))
        return all(n == net or abs(x - cx) >= space - 1e-6 or y1 < a - 0.8 or y0 > b + 0.8
                   for cx, a, b, n in self.columns)

    def column(self, net, x, y0, y1):
        if not self.clear(net, x, y0, y1):
            raise ValueError(f"met3 column of {net} at x {x:.2f} meets another")
        grid.wire(self.cell, M3, [(x, y0), (x, y1)], WIRE_W)
        self.columns.append((x, min(y0, y1), max(y0, y1), net))

    def free_x(self, bank, net, x, y_to, lo=-1e9, hi=1e9):
        """The nearest x to `x` where a column from the net's track to y_to meets no drop or column."""
        y = bank.ytrack[net]
        for k in range(2000):
            for cand in (x + k * 0.05, x - k * 0.05):
                cand = grid.snap(cand)
                if lo <= cand <= hi and self.channel_free(bank, net, cand, y) and self.clear(net, cand, y, y_to):
                    return cand
        raise ValueError(f"no room for a column of {net} near x {x:.2f}")

    @staticmethod
    def channel_free(bank, net, x, y):
        """A stack from met1 to met3 fits at (x, y) on the net's track."""
        pad = (net, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        for r in bank.met2:
            if r[0] != net and not _apart(pad, r, 0.14):
                return False
        for px, *_ in bank.drops.get(net, []):
            if 1e-6 < abs(px - x) < 0.49:
                return False
        for other, (x0, x1) in bank.span.items():
            if other != net and bank.ytrack[other] == y and x0 - 0.9 < x < x1 + 0.9:
                return False
        return True

    def riser(self, bank, net, x, y_to):
        """A column from the net's track in `bank` at x to y_to."""
        y = bank.ytrack[net]
        s = bank.span[net]
        bank.span[net] = [min(s[0], x), max(s[1], x)]
        grid.stack(self.cell, M1, M3, x, y)
        self.column(net, x, y, y_to)


def _cap(cell, d, cx, cy, mirror=False):
    """Place a MIM cell; its box and plates in the cell's coordinates (mirror: bottom plate on the left)."""
    cell.add(gdstk.Reference(d.cell, (grid.snap(cx), grid.snap(cy)), rotation=math.pi if mirror else 0,
                             x_reflection=mirror))

    def tf(b):
        x0, y0, x1, y1 = b
        if mirror:
            x0, x1 = -x1, -x0
        return (grid.snap(cx) + x0, grid.snap(cy) + y0, grid.snap(cx) + x1, grid.snap(cy) + y1)

    return {"box": tf(d.box), "top": tf(d.plates["top"]), "bottom": tf(d.plates["bottom"])}


def _down_to_plate(cell, x, y, plate, xp=None):
    """Met4 from (x, y) into a plate from above, jogging to xp first when given."""
    xp = x if xp is None else xp
    grid.wire(cell, M4, [(x, y), (xp, y), (xp, plate[3] - 0.3)], WIRE_W)


# ---------------------------------------------------------------- the cell

def draw(devices: dict, name: str = "ota1", labels: bool = True, pins: dict = None, boot=None) -> gdstk.Cell:
    """labels: label the ports (False for a copy placed inside another cell); pins, when given, gets each
    port's layer and rectangle in the cell's coordinates; boot: the bootstrap generator's cell, drawn without
    labels, and its pins, when the caller places it elsewhere too."""
    cell = gdstk.Cell(name)
    route = Router(cell)
    pins = {} if pins is None else pins

    def port(net, layer, x0, y0, x1, y1):
        box = tuple(grid.snap(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        if labels:
            grid.pin(cell, layer, *box, net)
        else:
            grid.rect(cell, layer, *box)
        pins[net] = (layer, box)

    # ---- core: input pair, loads, output stage, Miller capacitors beside the NMOS row
    core = draw_bank(cell, devices, CORE, CORE_NROW, CORE_PROW, CORE_TRACKS, 0.0, anchors=CORE_ANCHORS,
                     mirror=CORE_MIRROR, low=("MPI", "MPD"))
    miller = {}
    for cap, res, out, sign in (("CMA", "RZA", "OUTP", -1), ("CMB", "RZB", "OUTN", 1)):
        d, r = devices["ota1." + cap], devices["ota1." + res]
        rx, ry = core.place[res]
        edge = rx + sign * (r.box[2] + MIM_GAP)
        plates = miller[cap] = _cap(cell, d, edge + sign * d.box[2], core.ntop - d.box[3], mirror=sign > 0)
        # bottom plate: the resistor's lower head, on met4
        hx0, hy0, hx1, hy1 = r.strips[0]
        hx, hy = rx + (hx0 + hx1) / 2, ry + (hy0 + hy1) / 2
        grid.stack(cell, M1, M4, hx, hy, horizontal=False)
        bx = (plates["bottom"][0] + plates["bottom"][2]) / 2
        grid.wire(cell, M4, [(hx, hy), (bx, hy)], WIRE_W)
        # top plate: from the output's track above it, down on met4
        top = plates["top"]
        x = route.free_x(core, out, (top[0] + top[2]) / 2, core.ytrack[out], top[0] + 0.5, top[2] - 0.5)
        core.span[out] = [min(core.span[out][0], x), max(core.span[out][1], x)]
        grid.stack(cell, M1, M4, x, core.ytrack[out])
        _down_to_plate(cell, x, core.ytrack[out], top)

    # ---- CMFB capacitors over the core: CVC in the middle, each side's CC and CS over its CP
    y2 = core.top + 2.0
    cvc = devices["ota1.CVC"]
    ytop2 = y2 + cvc.height
    caps = {"CVC": _cap(cell, cvc, 0.0, y2 - cvc.box[1])}
    for sign, cs, cc, cp in ((-1, "CSP", "CCP", "CPP"), (1, "CSN", "CCN", "CPN")):
        mirror = sign < 0                        # bottom plates face outwards on the left side
        d = devices["ota1." + cs]
        inner = sign * (cvc.box[2] + 2.0)
        caps[cs] = _cap(cell, d, inner + sign * d.box[2], ytop2 - d.box[3], mirror)
        d2 = devices["ota1." + cc]
        edge = caps[cs]["box"][0] if sign < 0 else caps[cs]["box"][2]
        caps[cc] = _cap(cell, d2, edge + sign * (MIM_GAP + d2.box[2]), ytop2 - d2.box[3], mirror)
        # CP under both, its bottom plate in the gap beside CVC so it is reached from above
        d3 = devices["ota1." + cp]
        below = min(caps[cs]["box"][1], caps[cc]["box"][1]) - MIM_GAP
        xs = sign * (cvc.box[2] + 1.46)
        strip = d3.plates["bottom"]
        caps[cp] = _cap(cell, d3, xs + sign * (strip[0] + strip[2]) / 2, below - d3.box[3], not mirror)
    if min(c["box"][1] for c in caps.values()) < y2 - 0.01:
        raise ValueError("CMFB capacitors run into the core")

    # ---- CMFB bank
    cmfb = draw_bank(cell, devices, CMFB, CMFB_NROW, CMFB_PROW, CMFB_TRACKS, ytop2 + 2.0, anchors=CMFB_ANCHORS,
                     mirror=CMFB_MIRROR, gap=0.4)
    yv = ytop2 + CAPM_CLEAR - 0.15            # met3 to met4 over the capacitors
    ylines = {net: cmfb.top + 0.8 + i * COLUMN for i, line in enumerate(LINES) for net in line}

    # ---- columns at the edges: the outputs up to the lines under the generators, clear of the capacitors
    for net, sign in (("OUTP", -1), ("OUTN", 1)):
        cc = caps["CCP" if sign < 0 else "CCN"]
        x = sign * (abs(cc["box"][0 if sign < 0 else 2]) + CAPM_CLEAR + 0.2)
        while True:
            x = route.free_x(cmfb, net, x, ylines[net])
            if route.channel_free(core, net, x, core.ytrack[net]):
                break
            x += sign * 0.05
        grid.stack(cell, M1, M3, x, core.ytrack[net])
        core.span[net] = [min(core.span[net][0], x), max(core.span[net][1], x)]
        route.column(net, x, core.ytrack[net], cmfb.ytrack[net])
        route.riser(cmfb, net, x, ylines[net])
        grid.via(cell, M3, M4, x, ylines[net])
        # CC's bottom plate
        strip = cc["bottom"]
        ym = (strip[1] + strip[3]) / 2
        grid.via(cell, M3, M4, x, ym)
        grid.wire(cell, M4, [(x, ym), ((strip[0] + strip[2]) / 2, ym)], WIRE_W)
    outp_x = [c[0] for c in route.columns if c[3] == "OUTP"][0]
    outn_x = [c[0] for c in route.columns if c[3] == "OUTN"][0]

    # PD and VC on the left, IB on the right outside the VDD strap, so that the outputs do not couple into
    # the mirrors' gates
    xw = min(miller["CMA"]["box"][0] - CAPM_CLEAR - 0.2, cmfb.left - 0.5, core.left - 0.5, outp_x - COLUMN)
    xe = max(miller["CMB"]["box"][2] + CAPM_CLEAR + 0.2, cmfb.right + 0.5, core.right + 0.5, outn_x + COLUMN)
    x_vss = grid.snap(xw - 2 * COLUMN - SUPPLY_W / 2 + WIRE_W / 2)
    x_vdd = grid.snap(xe + SUPPLY_W / 2 - WIRE_W / 2)
    x_ib = grid.snap(x_vdd + SUPPLY_W / 2 + 0.4 + WIRE_W / 2)
    for net, x in (("PD", xw), ("VC", xw - COLUMN), ("IB", x_ib)):
        x = grid.snap(x)
        grid.stack(cell, M1, M3, x, core.ytrack[net])
        core.span[net] = [min(core.span[net][0], x), max(core.span[net][1], x)]
        route.column(net, x, core.ytrack[net], cmfb.ytrack[net])
        cmfb.span[net] = [min(cmfb.span[net][0], x), max(cmfb.span[net][1], x)]
        grid.stack(cell, M1, M3, x, cmfb.ytrack[net])

    # ---- CMFB bank down to its capacitors
    def to_plate(net, plate, jog=False):
        if jog:
            xp = (plate[0] + plate[2]) / 2
            x = route.free_x(cmfb, net, xp, yv, xp - 1.2, xp + 1.2)
        else:
            x = route.free_x(cmfb, net, (plate[0] + plate[2]) / 2, yv, plate[0] + 0.4, plate[2] - 0.4)
            xp = x
        route.riser(cmfb, net, x, yv)
        grid.via(cell, M3, M4, x, yv)
        _down_to_plate(cell, x, yv, plate, xp)

    to_plate("VC", caps["CVC"]["top"])
    for side, cs, cc, cp in (("P", "CSP", "CCP", "CPP"), ("N", "CSN", "CCN", "CPN")):
        to_plate("VC", caps[cc]["top"])
        to_plate("B" + side, caps[cs]["top"])
        to_plate("A" + side, caps[cs]["bottom"], jog=True)
        to_plate("D" + side, caps[cp]["bottom"], jog=True)
        # CS's bottom plate on to CP's top plate below it
        s = caps[cs]["bottom"]
        grid.wire(cell, M4, [((s[0] + s[2]) / 2, s[1] + 0.3), ((s[0] + s[2]) / 2, caps[cp]["top"][3] - 0.3)],
                  WIRE_W)
    # CVC's bottom plate to the core's VDD rail under it
    s = caps["CVC"]["bottom"]
    xs, yr = (s[0] + s[2]) / 2, (core.prail[1] + core.prail[3]) / 2
    grid.stack(cell, M1, M4, xs, yr)
    grid.wire(cell, M4, [(xs, s[1] + 0.3), (xs, yr)], WIRE_W)

    # ---- bootstrap generators over the CMFB bank, turned so that their ports face down
    ya = max(ylines.values()) + 1.0
    if boot is None:
        bpins = {}
        boot = (bootsw.draw(devices, labels=False, pins=bpins), bpins)
    bcell, bpins = boot
    (bx0, by0), (bx1, by1) = bcell.bounding_box()
    ct = devices["ota1.CT"]
    width = by1 - by0
    x_left = x_vss - SUPPLY_W / 2
    x_right = x_ib + WIRE_W / 2
    origins = {
        "XBOP": (x_left + by1, ya - bx0, False),
        "XBON": (x_right - by1, ya - bx0, True),
        "XBCM": (x_left + by1 + width + MIM_GAP, ya - bx0, False),
    }
    conns = {}                       # net -> [x] of its connections on its line
    for inst, (ox, oy, flip) in origins.items():
        cell.add(gdstk.Reference(bcell, (grid.snap(ox), grid.snap(oy)), rotation=math.pi / 2, x_reflection=flip))
        nets = dict(BOOT[inst], VDD="VDD", VSS="VSS")
        for p, (x0, y0, x1, y1) in bpins.items():
            xc = ox + ((y0 + y1) / 2 if flip else -(y0 + y1) / 2)
            yb = oy + x0
            net = nets[p]
            if net == "VDD":
                # straight down on met1 on to the bank's VDD rail, drawn on to meet it
                grid.wire(cell, M1, [(xc, yb + 0.13), (xc, cmfb.prail[1] + 0.1)], TRACK_W)
                r = cmfb.prail
                grid.rect(cell, M1, min(r[0], xc - 0.13), r[1], max(r[2], xc + 0.13), r[3])
                continue
            y = ylines[net]
            grid.wire(cell, M1, [(xc, yb + 0.13), (xc, y)], TRACK_W if net != "VSS" else 0.23)
            grid.stack(cell, M1, M4, xc, y, horizontal=False)
            conns.setdefault(net, []).append(xc)
    # CT between BCM and BON
    xct = origins["XBCM"][0] - by0 + MIM_GAP       # BCM's right edge
    cplates = _cap(cell, ct, xct - ct.box[0], ya + 2.0 - ct.box[1])
    yct = cplates["box"][1] - CAPM_CLEAR + 0.15
    for net, x in conns.items():
        for xc in x:
            route.columns.append((xc, ylines[net], ylines[net], net))
    # CT's bottom plate down to the VSS line
    s = cplates["bottom"]
    xs = (s[0] + s[2]) / 2
    grid.wire(cell, M4, [(xs, s[1] + 0.3), (xs, yct)], WIRE_W)
    grid.via(cell, M3, M4, xs, yct)
    route.column("VSS", xs, yct, ylines["VSS"])
    grid.via(cell, M3, M4, xs, ylines["VSS"])
    conns["VSS"].append(xs)

    # columns from the CMFB bank up to the lines (T1 on to CT's top plate)
    for net in ("GOP", "GON", "CK2", "C2B", "CK1", "C1B", "VCM", "GCM", "PDB", "T1"):
        if net == "T1":
            t = cplates["top"]
            x = route.free_x(cmfb, net, (t[0] + t[2]) / 2, yct, t[0] + 0.4, t[2] - 0.4)
            route.riser(cmfb, net, x, yct)
            grid.via(cell, M3, M4, x, yct)
            grid.wire(cell, M4, [(x, yct), (x, t[1] + 0.3)], WIRE_W)
            continue
        near = sum(conns[net]) / len(conns[net]) if net in conns else 0.0
        x0, x1 = cmfb.span[net]
        x = route.free_x(cmfb, net, min(max(near, x0), x1), ylines[net])
        route.riser(cmfb, net, x, ylines[net])
        grid.via(cell, M3, M4, x, ylines[net])
        conns.setdefault(net, []).append(x)
    for net, x in (("OUTP", outp_x), ("OUTN", outn_x)):
        # the output's column may land beside the generator's port on the same line: one met3 pad for both
        for xp in conns[net]:
            if abs(xp - x) < COLUMN:
                grid.rect(cell, M3, min(x, xp) - 0.25, ylines[net] - 0.25, max(x, xp) + 0.25, ylines[net] + 0.25)
        conns[net].append(x)

    # ---- supplies: VSS on the left, VDD on the right, met3 straps joined to every rail
    ytop_vss = ylines["VSS"]
    grid.wire(cell, M3, [(x_vss, core.nrail[1]), (x_vss, ytop_vss)], SUPPLY_W)
    grid.wire(cell, M3, [(x_vdd, core.prail[1]), (x_vdd, cmfb.prail[3])], SUPPLY_W)
    for rail, x in ((core.nrail, x_vss), (cmfb.nrail, x_vss), (core.prail, x_vdd), (cmfb.prail, x_vdd)):
        yr = (rail[1] + rail[3]) / 2
        grid.rect(cell, M1, min(rail[0], x), rail[1], max(rail[2], x), rail[3])
        grid.stack(cell, M1, M3, x, yr)
    grid.via(cell, M3, M4, x_vss, ytop_vss)
    conns["VSS"].append(x_vss)

    # ---- lines under the generators; inputs from outside run on to the left edge
    for net in ("CK1", "CK2", "VCM", "PDB"):
        conns[net].append(x_vss - SUPPLY_W / 2)
    for net, xs in conns.items():
        grid.wire(cell, M4, [(min(xs), ylines[net]), (max(xs), ylines[net])], WIRE_W)

    # ---- inputs: straight down from the pair's tracks past the bottom rail
    ybottom = core.nrail[1] - 0.6
    for net, sign in (("INP", -1), ("INN", 1)):
        x = sign * abs(core.span[net][0])
        grid.stack(cell, M1, M3, x, core.ytrack[net])
        route.column(net, x, core.ytrack[net], ybottom)
        port(net, M3, x - WIRE_W / 2, ybottom - WIRE_W / 2, x + WIRE_W / 2, ybottom + 0.5)

    # ---- ports
    port("VSS", M3, x_vss - SUPPLY_W / 2, core.nrail[1], x_vss + SUPPLY_W / 2, core.nrail[1] + 1.0)
    port("VDD", M3, x_vdd - SUPPLY_W / 2, core.prail[1], x_vdd + SUPPLY_W / 2, core.prail[1] + 1.0)
    for net, x in (("OUTP", outp_x), ("OUTN", outn_x)):
        y = core.ytrack[net]
        port(net, M3, x - WIRE_W / 2, y, x + WIRE_W / 2, y + 1.0)
    for net in ("CK1", "CK2", "VCM", "PDB"):
        y = ylines[net]
        x = x_vss - SUPPLY_W / 2
        port(net, M4, x, y - WIRE_W / 2, x + 1.0, y + WIRE_W / 2)
    for net in ("GOP", "GON", "GCM"):
        x, y = conns[net][0], ylines[net]
        port(net, M4, x - WIRE_W / 2, y - WIRE_W / 2, x + WIRE_W / 2, y + WIRE_W / 2)
    port("IB", M3, x_ib - WIRE_W / 2, core.ytrack["IB"], x_ib + WIRE_W / 2, core.ytrack["IB"] + 1.0)
    for net in ("VC", "PRE"):
        x0, x1 = cmfb.span[net]
        y = cmfb.ytrack[net]
        port(net, M1, x1 - 0.6, y - TRACK_W / 2, x1, y + TRACK_W / 2)

    finish_bank(cell, core)
    finish_bank(cell, cmfb)
    return cell
