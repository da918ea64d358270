import os

import gdstk

DIFF, TAP, NWELL, DNWELL = (65, 20), (65, 44), (64, 20), (64, 18)
POLY, LICON, NPC, NSDM, PSDM = (66, 20), (66, 44), (95, 20), (93, 44), (94, 20)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)

TRACK_PITCH = 2.0
TRACK_WIDTH = 0.4

cell = gdstk.Cell("quivra_sampler")
exits = []


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, net, direction):
    # mcon, via1 and a metal2 pad, then a metal2 line to the net's track
    square(MCON, x, y, 0.17)
    square(MET1, x, y, 0.32)
    square(VIA1, x, y, 0.15)
    square(MET2, x, y, 0.32)
    exits.append((net, x, y, direction))


def contact_column(x, y0, y1, pitch):
    count = max(1, int((y1 - y0 - 0.17) / pitch) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    return [start + k * pitch for k in range(count)]


def strip(x, height, net, direction):
    # licons on diffusion, local interconnect and metal1 over them, a pad past one end
    lic = contact_column(x, 0.06, height - 0.06, 0.34)
    for y in lic:
        square(LICON, x, y, 0.17)
    rect(LI, x - 0.085, lic[0] - 0.185, x + 0.085, lic[-1] + 0.185)
    cuts = contact_column(x, lic[0] - 0.015, lic[-1] + 0.015, 0.36)
    for y in cuts:
        square(MCON, x, y, 0.17)
    pad = -0.39 if direction == "down" else height + 0.39
    low, high = min(cuts[0] - 0.145, pad), max(cuts[-1] + 0.145, pad)
    rect(MET1, x - 0.115, low, x + 0.115, high)
    square(MET1, x, pad, 0.32)
    square(VIA1, x, pad, 0.15)
    square(MET2, x, pad, 0.32)
    exits.append((net, x, pad, direction))


def mos(x0, low, gate, high, w, l, kind):
    """One finger, width along y; low leaves downwards, high upwards, the gate pad sits below right."""
    right = x0 + 0.58 + l
    rect(DIFF, x0, 0, right, w)
    implant = PSDM if kind == "p" else NSDM
    rect(implant, x0 - 0.125, -0.125, right + 0.125, w + 0.125)
    strip(x0 + 0.145, w, low, "down")
    strip(x0 + 0.29 + l + 0.145, w, high, "up")

    xg = right + 0.25
    rect(POLY, x0 + 0.29, -0.6, x0 + 0.29 + l, w + 0.13)
    rect(POLY, x0 + 0.29, -0.765, xg + 0.165, -0.435)
    square(LICON, xg, -0.6, 0.17)
    square(NPC, xg, -0.6, 0.37)
    square(LI, xg, -0.6, 0.33)
    stack(xg, -0.6, gate, "down")
    diffs.append((x0, 0, right, w))
    return xg + 0.165


def tap(x0, net, kind, height=1.0):
    rect(TAP, x0, 0, x0 + 0.41, height)
    rect(NSDM if kind == "n" else PSDM, x0 - 0.125, -0.125, x0 + 0.535, height + 0.125)
    strip(x0 + 0.205, height, net, "down")
    diffs.append((x0, 0, x0 + 0.41, height))
    return x0 + 0.41


def mim(x0, side, top, bottom):
    """One cap_mim_m3_1 unit of side x side um; bottom plate leaves downwards, top plate upwards."""
    outer = side + 0.28
    rect(MET3, x0, 0, x0 + outer, outer)
    rect(CAPM, x0 + 0.14, 0.14, x0 + 0.14 + side, 0.14 + side)
    # metal4 comb over the top plate, joined along its upper edge
    columns = max(1, int((side - 0.6) / 2.0) + 1)
    rows = max(1, int((side - 0.6) / 1.0) + 1)
    for i in range(columns):
        xv = x0 + outer / 2 + (i - (columns - 1) / 2) * 2.0
        rect(MET4, xv - 0.25, 0.44, xv + 0.25, outer - 0.2)
        for j in range(rows):
            square(VIA3, xv, outer / 2 + (j - (rows - 1) / 2) * 1.0, 0.2)
    rect(MET4, x0 + 0.44, outer - 0.7, x0 + outer - 0.44, outer - 0.2)

    xc = x0 + outer / 2
    rect(MET3, xc - 0.3, -0.7, xc + 0.3, 0)
    square(VIA2, xc, -0.4, 0.2)
    square(MET2, xc, -0.4, 0.37)
    exits.append((bottom, xc, -0.4, "down"))

    island = outer + 1.4
    rect(MET4, xc - 0.3, outer - 0.5, xc + 0.3, island + 0.5)
    rect(MET3, xc - 0.3, island, xc + 0.3, island + 1.1)
    square(VIA3, xc, island + 0.3, 0.2)
    square(VIA2, xc, island + 0.8, 0.2)
    square(MET2, xc, island + 0.8, 0.37)
    exits.append((top, xc, island + 0.8, "up"))
    tops.append(island + 1.1)
    return x0 + outer


def bbox(boxes, margin):
    return (min(b[0] for b in boxes) - margin, min(b[1] for b in boxes) - margin,
            max(b[2] for b in boxes) + margin, max(b[3] for b in boxes) + margin)


def group(x, well, body, devices):
    """Devices that share one well: plain substrate, an n-well, or an isolated p-well in deep n-well."""
    global diffs
    diffs = []
    if well == "iso":
        x += 2.1
        ring_tap = x - 1.05
    # the body tap runs the height of the tallest device, to keep every diffusion within 15 um of it
    height = max(device[4] for device in devices)
    x = tap(x, body, "n" if well == "nwell" else "p", height) + 0.8
    for _, low, gate, high, w, l in devices:
        x = mos(x, low, gate, high, w, l, "p" if well == "nwell" else "n") + 0.4
    if well == "nwell":
        x0, y0, x1, y1 = bbox(diffs, 0.3)
        rect(NWELL, x0, y0, x1, y1)
    elif well == "iso":
        # nwell ring over the deep n-well edge, tied to vdda
        x0, y0, x1, y1 = bbox(diffs, 0.6)
        rect(NWELL, x0 - 1.5, y0 - 1.5, x0, y1 + 1.5)
        rect(NWELL, x1, y0 - 1.5, x1 + 1.5, y1 + 1.5)
        rect(NWELL, x0, y0 - 1.5, x1, y0)
        rect(NWELL, x0, y1, x1, y1 + 1.5)
        rect(DNWELL, x0 - 1.05, y0 - 1.05, x1 + 1.05, y1 + 1.05)
        diffs = []
        tap(ring_tap - 0.205, "vdda", "n")
        tops.append(y1 + 1.5)
        x = x1 + 1.5
    tops.append(max(d[3] for d in diffs) + 0.6 if diffs else 0)
    return x


diffs = []
tops = []
free = []


def gap(x, width):
    # free columns between groups carry the metal2 joins between a net's two tracks
    free.extend(x + 1.0 + k for k in range(int(width - 1.0)))
    return x + width


def side(x, s):
    io, g, ng, cbot, ctop, cas = "in" + s, "g" + s, "ng" + s, "cbot" + s, "ctop" + s, "cas" + s
    hold, holdmid, plate = "hold" + s, "holdmid" + s, "plate" + s
    x = group(x, "iso", cbot, [
        ("main", plate, g, io, 20, 0.15),
        ("bot", cbot, g, io, 4, 0.15),
        ("nga", cbot, g, ng, 1, 0.15),
        ("ngb", cbot, "ph1d", ng, 2, 0.15),
    ])
    x = gap(x, 6)
    x = group(x, "iso", cas, [
        ("cas", cas, "vdda", g, 8, 0.15),
    ])
    x = gap(x, 6)
    x = group(x, "nwell", ctop, [
        ("chg", "vdda", g, ctop, 2, 0.15),
        ("top", ctop, ng, g, 4, 0.15),
        ("ngup", ctop, g, ng, 0.5, 0.15),
    ])
    x = gap(x, 2.4)
    x = group(x, "nwell", "vdda", [
        ("holdpp", "vdda", "ph1d", hold, 0.5, 0.15),
    ])
    x = gap(x, 2.4)
    x = group(x, "sub", "vssa", [
        ("dis", "vssa", hold, cbot, 12, 0.15),
        ("drop", "vssa", "ph1d_b", cbot, 8, 0.15),
        ("holdn", holdmid, "ph1d", hold, 0.84, 0.15),
        ("holdr", holdmid, "vdda", "vssa", 0.84, 0.3),
        ("off", "vssa", "ph1d_b", cas, 4, 0.15),
    ])
    x = gap(x, 2.4)

    # the hold capacitor goes first, which keeps the boost capacitor's plates away from holdp
    x = gap(mim(x, 6, hold, "vssa"), 3)
    x = gap(mim(x, 15.4, ctop, cbot), 3)
    return x


# positive side, cs1 between the sides, negative side
x = side(0, "p")

# cs1 in a common-centroid row with a dummy at each end, dummies shorted to vssa
for net in ("vssa", "p", "n", "n", "p", "vssa"):
    top, plate = ("vssa", "vssa") if net == "vssa" else ("top" + net, "plate" + net)
    x = gap(mim(x, 27.4, top, plate), 2.4)
x = group(gap(x, 1), "sub", "vssa", [
    ("topswp", "vcmi", "ph1", "topp", 20, 0.15),
    ("topswn", "vcmi", "ph1", "topn", 20, 0.15),
])
x = gap(x, 3)
x = side(x, "n")
right = x

# tracks: metal3 below the row and above it, each only as long as its net needs
# a net on both is joined in the free column nearest its devices, which keeps weak nets short
lower = {e[0] for e in exits if e[3] == "down"}
upper = {e[0] for e in exits if e[3] == "up"}
join = {}
for net in sorted(lower & upper, key=lambda net: -len([e for e in exits if e[0] == net])):
    xs = [e[1] for e in exits if e[0] == net]
    centre = (min(xs) + max(xs)) / 2
    join[net] = min(free, key=lambda x: abs(x - centre))
    free.remove(join[net])
join["ph1_b"] = -2.0
exits.append(("ph1_b", join["ph1_b"], None, "down"))

spans = {}
for net, x, y, direction in exits:
    low, high = spans.get((net, direction), (x, x))
    spans[net, direction] = (min(low, x, join.get(net, x)), max(high, x, join.get(net, x)))

# the weakly driven hold nets keep an empty track on either side, away from the boosted nets
level = {}
taken = {"down": [], "up": []}
for (net, direction), (low, high) in sorted(spans.items(), key=lambda item: item[1][0] - item[1][1]):
    quiet = net.startswith("hold")
    k = 0
    while any(abs(k - other) < (2 if quiet or near else 1) and low - 1.5 < b and a < high + 1.5
              for other, a, b, near in taken[direction]):
        k += 1
    taken[direction].append((k, low, high, quiet))
    level[net, direction] = (-4.0 - k * TRACK_PITCH) if direction == "down" else (max(tops) + 2.5 + k * TRACK_PITCH)

for (net, direction), y in level.items():
    low, high = spans[net, direction]
    rect(MET3, low - 0.5, y - TRACK_WIDTH / 2, high + 0.5, y + TRACK_WIDTH / 2)

for net, x, y, direction in exits:
    if y is None:
        continue
    target = level[net, direction]
    rect(MET2, x - 0.1, min(y, target), x + 0.1, max(y, target))
    square(VIA2, x, target, 0.2)
    square(MET2, x, target, 0.37)

for net in lower & upper:
    x, low, high = join[net], level[net, "down"], level[net, "up"]
    rect(MET2, x - 0.15, low, x + 0.15, high)
    for y in (low, high):
        square(VIA2, x, y, 0.2)
        square(MET2, x, y, 0.37)

# net names on the tracks, so extraction keeps them
for (net, direction), y in level.items():
    if direction == "down" or net not in lower:
        low, high = spans[net, direction]
        cell.add(gdstk.Label(net, (low - 0.3, y), layer=MET3[0], texttype=5))

library = gdstk.Library("quivra_sampler")
library.add(cell)
os.makedirs("build/gds", exist_ok=True)
library.write_gds("build/gds/quivra_sampler.gds")
