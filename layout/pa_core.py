import math
import sys
from pathlib import Path

import klayout.db as db

# SIZES
# The sizes of ip/pa_core.spice, from which every device below is drawn.
DRIVER_L = 0.15
DRIVER_P_W, DRIVER_P_NF = 100, 20
DRIVER_N_W, DRIVER_N_NF = 40, 8
M1_L, M1_W, M1_NF = 0.15, 300, 60
M2_L, M2_W, M2_NF = 0.5, 400, 40
REPLICA_L, REPLICA_W = 0.5, 10
RES_W, RTOP_L, RBOT_L = 1.0, 77, 63
RES_SEGMENT = 30                        # longest straight segment, um
MIM_W, MIM_L, MIM_COUNT = 82, 82, 2
DECAP_L, DECAP_W, DECAP_NF, DECAP_COUNT = 20, 100, 5, 4
DECAP_ROW = 8                           # fingers in one row under the MIMs

# STRAPS
# Average-current limits of the kit's technology LEF at Tj = 90 C, mA per um of width.
# They are applied to the peak switch current, and the strap is made twice as wide as
# the stack of met2, met3 and met4 needs.
PEAK_MA = 50
EM_MA_PER_UM = {"m2": 2.8, "m3": 6.8, "m4": 6.8}
STRAP_WIDTH = 2 * PEAK_MA / sum(EM_MA_PER_UM.values())
SD = 0.29                               # source and drain stripe between gates

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# cut size, spacing, and enclosure by the metal below and above
CUTS = {
    "via1": (0.15, 0.17, 0.085),
    "via2": (0.20, 0.20, 0.085),
    "via3": (0.20, 0.20, 0.09),
}
METALS = ["m1", "m2", "m3", "m4"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pa_core")


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def grow(rect, d):
    return (rect[0] - d, rect[1] - d, rect[2] + d, rect[3] + d)


def cuts(layer, x0, y0, x1, y1, size, space):
    """A centred grid of square cuts inside the rectangle, on the 5 nm grid."""
    size, space = nm(size), nm(space)
    x0, y0, x1, y1 = nm(x0), nm(y0), nm(x1), nm(y1)
    if x1 - x0 < size or y1 - y0 < size:
        raise ValueError(f"no room for {layer} in {x0},{y0},{x1},{y1} nm")
    pitch = size + space
    nx = (x1 - x0 + space) // pitch
    ny = (y1 - y0 + space) // pitch
    sx = x0 + (x1 - x0 - (nx * pitch - space)) // 10 * 5
    sy = y0 + (y1 - y0 - (ny * pitch - space)) // 10 * 5
    shapes = top.shapes(layout.layer(*LAYERS[layer]))
    for i in range(nx):
        for j in range(ny):
            shapes.insert(db.Box(sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size))


def stack(rect, low, high):
    """Metal from level low to level high over one rectangle, with via arrays between."""
    for level in range(low, high + 1):
        box(METALS[level - 1], *rect)
        if level > low:
            size, space, inset = CUTS[f"via{level - 1}"]
            x0, y0, x1, y1 = grow(rect, -inset)
            cuts(f"via{level - 1}", x0, y0, x1, y1, size, space)
    return rect


def label(metal, text, rect):
    x, y = (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2
    top.shapes(layout.layer(*LABELS[metal])).insert(db.Text(text, nm(x), nm(y)))


def tap(rect, kind):
    """A tap stripe with licon, li, mcon and m1 over it."""
    box("tap", *rect)
    box("psdm" if kind == "p" else "nsdm", *grow(rect, 0.125))
    cuts("licon", *grow(rect, -0.12), 0.17, 0.17)
    box("li", *rect)
    cuts("mcon", *grow(rect, -0.12), 0.17, 0.19)
    box("m1", *rect)
    return rect


def mos(x0, y0, nf, w, l, kind="n", hv=False, even_up=False, top_level=4,
        out=0.0, out_lower=None, single=False):
    """A row of nf vertical gates whose stripes alternate between two straps.

    Even stripes go to the lower strap unless even_up. The poly gate bus runs under the
    row, contacted to an m1 bus. With single, every stripe goes to one strap over the row.
    """
    width = nf * l + (nf + 1) * SD
    diff = box("diff", x0, y0, x0 + width, y0 + w)
    box("psdm" if kind == "p" else "nsdm", *grow(diff, 0.125))
    if hv:
        box("hvntm", *grow(diff, 0.185))

    # GATES AND GATE BUS
    bus_y0, bus_y1 = y0 - 0.63, y0 - 0.13
    for j in range(nf):
        gx = x0 + SD + j * (SD + l)
        box("poly", gx, bus_y0, gx + l, y0 + w + 0.13)
    bx0, bx1 = x0 + SD, x0 + width - SD
    box("poly", bx0, bus_y0, bx1, bus_y1)
    contacts = (bx0 + 0.06, y0 - 0.465, bx1 - 0.06, y0 - 0.295)
    box("npc", *grow(contacts, 0.1))    # the kit's least npc enclosure of a poly licon
    cuts("licon", *contacts, 0.17, 0.17)
    box("li", bx0, y0 - 0.545, bx1, y0 - 0.215)
    cuts("mcon", *contacts, 0.17, 0.19)
    gate = box("m1", bx0, y0 - 0.525, bx1, y0 - 0.235)

    # STRIPES
    mid = y0 + w / 2
    out_lower = out if out_lower is None else out_lower
    lower = box("m2", x0, y0 - out_lower, x0 + width, y0 + w if single else mid - 0.3) if top_level >= 2 else None
    upper = None if single or top_level < 2 else box("m2", x0, mid + 0.3, x0 + width, y0 + w + out)
    stripes = []
    for i in range(nf + 1):
        cx = x0 + i * (SD + l) + SD / 2
        cuts("licon", cx - 0.085, y0 + 0.06, cx + 0.085, y0 + w - 0.06, 0.17, 0.17)
        box("li", cx - 0.085, y0 - 0.02, cx + 0.085, y0 + w + 0.02)
        cuts("mcon", cx - 0.085, y0 + 0.06, cx + 0.085, y0 + w - 0.06, 0.17, 0.19)
        stripes.append(box("m1", cx - 0.13, y0, cx + 0.13, y0 + w))
        if top_level < 2:
            continue
        up = (i % 2 == 0) == even_up and not single
        strap = upper if up else lower
        cuts("via1", cx - 0.075, max(y0, strap[1]) + 0.085, cx + 0.075, min(y0 + w, strap[3]) - 0.085,
             0.15, 0.17)

    # STACKED STRAPS
    for strap in (lower, upper):
        if strap and top_level > 2:
            stack(strap, 2, top_level)
    return {"diff": diff, "gate": gate, "lower": lower, "upper": upper, "stripes": stripes,
            "width": width}


def ring(inner, width=0.41, metal_sides=()):
    """A p+ guard ring round inner; m1 over it only on the listed sides."""
    x0, y0, x1, y1 = inner
    sides = {
        "bottom": (x0 - width, y0 - width, x1 + width, y0),
        "top": (x0 - width, y1, x1 + width, y1 + width),
        "left": (x0 - width, y0 - width, x0, y1 + width),
        "right": (x1, y0 - width, x1 + width, y1 + width),
    }
    for name, rect in sides.items():
        box("tap", *rect)
        box("psdm", *grow(rect, 0.125))
        box("li", *rect)
        short = grow(rect, -0.12)
        if name in ("left", "right"):
            short = (short[0], y0 + 0.12, short[2], y1 - 0.12)
        cuts("licon", *short, 0.17, 0.17)
    for name, (lo, hi) in metal_sides:
        rect = sides[name]
        if name in ("left", "right"):
            rect = (rect[0], lo, rect[2], hi)
        else:
            rect = (lo, rect[1], hi, rect[3])
        cuts("mcon", *grow(rect, -0.12), 0.17, 0.19)
        box("m1", *rect)
    return grow(inner, width)


def resistor(x0, y0, length, head=2.1):
    """One straight res_high_po segment standing on (x0, y0), with its two heads in li."""
    box("poly", x0, y0, x0 + RES_W, y0 + length + 2 * head)
    box("polyres", x0, y0 + head, x0 + RES_W, y0 + head + length)
    heads = []
    for hy in (y0, y0 + head + length):
        # slotted contacts of the kit's precision resistor
        slots = max(1, int((RES_W - 0.12 + 0.17) / 0.36))
        sx = x0 + RES_W / 2 - (slots * 0.36 - 0.17) / 2
        for k in range(slots):
            box("licon", sx + k * 0.36, hy + 0.05, sx + k * 0.36 + 0.19, hy + head - 0.05)
        heads.append(box("li", x0, hy, x0 + RES_W, hy + head))
    return heads


def divider(x0, y0):
    """rtop then rbot as straight segments joined head to head in li."""
    pitch = RES_W + 1.0
    chains = []
    x = x0
    top_y = y0
    for total in (RTOP_L, RBOT_L):
        count = math.ceil(total / RES_SEGMENT - 1e-9)
        length = total / count
        heads = []
        for k in range(count):
            heads.append(resistor(x, y0, length))
            x += pitch
        for k in range(count - 1):
            end = 1 if k % 2 == 0 else 0
            a, b = heads[k][end], heads[k + 1][end]
            box("li", a[0], a[1], b[2], b[3])
        first = heads[0][0]
        last = heads[-1][1 if count % 2 else 0]
        chains.append((first, last))
        top_y = max(top_y, heads[0][1][3])
    area = (x0 - 0.2, y0 - 0.2, x - pitch + RES_W + 0.2, top_y + 0.2)
    for layer in ("rpm", "psdm", "npc"):
        box(layer, *area)
    return chains


def pad_on_head(head, up, reach, level):
    """m1 (and higher) landing over a resistor head, reaching out from it by reach."""
    cuts("mcon", *grow(head, -0.12), 0.17, 0.19)
    x0, y0, x1, y1 = head
    rect = (x0, y0, x1, y1 + reach) if up else (x0, y0 - reach, x1, y1)
    box("m1", *rect)
    if level > 1:
        end = (x0, y1 + reach - 1.0, x1, y1 + reach) if up else (x0, y0 - reach, x1, y0 - reach + 1.0)
        stack(end, 1, level)
        return end
    return rect


def mim(x0, y0):
    capm = box("capm", x0, y0, x0 + MIM_W, y0 + MIM_L)
    cuts("via3", x0 + 1.0, y0 + 1.0, x0 + MIM_W - 1.0, y0 + MIM_L - 1.0, 0.2, 1.8)
    box("m4", *capm)
    return capm


# FINAL DRIVER
# nfet below the pfet, with their g1 straps merged between them
n_finger = DRIVER_N_W / DRIVER_N_NF
p_finger = DRIVER_P_W / DRIVER_P_NF
right = 13.0
drv_n_width = DRIVER_N_NF * DRIVER_L + (DRIVER_N_NF + 1) * SD
drv_p_width = DRIVER_P_NF * DRIVER_L + (DRIVER_P_NF + 1) * SD
dn = mos(right - drv_n_width, 20.0, DRIVER_N_NF, n_finger, DRIVER_L, out=2.0, top_level=3)
pn_y = 20.0 + n_finger + 4.0
dp = mos(right - drv_p_width, pn_y, DRIVER_P_NF, p_finger, DRIVER_L, kind="p", even_up=True,
         out=2.0, top_level=2)
g1_strap = box("m2", right - drv_p_width, dn["upper"][1], right, dp["lower"][3])
box("nwell", right - drv_p_width - 1.0, pn_y - 1.2, right + 1.0, pn_y + p_finger + 2.2)
vdd_tap = tap((right - drv_p_width, pn_y + p_finger + 1.19, right, pn_y + p_finger + 1.6), "n")
cuts("via1", *grow(vdd_tap, -0.13), 0.15, 0.17)
dn_tap = tap((right - drv_n_width, 20.0 - 1.6, right, 20.0 - 1.19), "p")
cuts("via1", *grow(dn_tap, -0.13), 0.15, 0.17)

# drive input to both gate buses through one m1 spine
spine_x = right - drv_p_width - 2.0
drv_spine = box("m1", spine_x, dn["gate"][1], spine_x + 0.5, dp["gate"][3])
box("m1", spine_x, dn["gate"][1], dn["gate"][2], dn["gate"][3])
box("m1", spine_x, dp["gate"][1], dp["gate"][2], dp["gate"][3])

# SWITCH M1
m1_x = 20.0
m1_y = 20.0
m1_finger = M1_W / M1_NF
m1_out = max(0.0, STRAP_WIDTH - (m1_finger / 2 - 0.3))
m1 = mos(m1_x, m1_y, M1_NF, m1_finger, M1_L, out=m1_out, out_lower=0.0)

# M1 source strap below the row, where the taps, the driver and the ground bar join it.
# Its vias stop 0.1 um short of the row to keep via2 and via3 apart from the row's own.
m1_source_top = m1_y
for metal in ("m2", "m3", "m4"):
    m1_source = box(metal, m1_x, m1_y - m1_out, m1_x + m1["width"], m1_source_top)
stack((m1_x, m1_y - m1_out, m1_x + m1["width"], m1_source_top - 0.1), 2, 4)
m1_tap = tap((m1_x, m1_y - 1.6, m1_x + m1["width"], m1_y - 1.19), "p")
cuts("via1", *grow(m1_tap, -0.13), 0.15, 0.17)

# g1 from the driver to M1's gate bus
g1_x = right + 1.5
box("m1", g1_x, m1["gate"][1], m1["gate"][0], m1["gate"][3])
box("m2", g1_x, m1["gate"][1] - 0.1, g1_x + 1.0, g1_strap[3])
cuts("via1", g1_x + 0.1, m1["gate"][1] + 0.0, g1_x + 0.9, m1["gate"][3], 0.15, 0.17)
box("m2", right - 0.5, g1_strap[1], g1_x + 1.0, g1_strap[3])

# driver ground joins M1's source strap on m3
box("m3", dn["lower"][0], dn["lower"][1], m1["lower"][0] + 1.0, m1_y - 1.0)

# CASCODE M2 AND REPLICAS
m2_finger = M2_W / M2_NF
m2_out = max(0.0, STRAP_WIDTH - (m2_finger / 2 - 0.3))
m2_x = m1_x + m1["width"] + 3.5
m2_y = m1_y + m1_finger - m2_finger
m2 = mos(m2_x, m2_y, M2_NF, m2_finger, M2_L, hv=True, even_up=True, out=m2_out)
rep1_x = m2_x + m2["width"] + 2.0
rep1 = mos(rep1_x, m2_y, 1, REPLICA_W, REPLICA_L, hv=True, top_level=1)
rep2_x = rep1_x + rep1["width"] + 2.0
rep2 = mos(rep2_x, m2_y, 1, REPLICA_W, REPLICA_L, hv=True, top_level=1)

# node X: M1's drain strap and M2's source strap as one
for metal in ("m2", "m3", "m4"):
    box(metal, m1["upper"][2] - 1.0, m1["upper"][1], m2["upper"][0] + 1.0, m1["upper"][3])

# vg2 on M2's and rep1's gates and rep1's drain.
# It rises to m2 between the replicas because rep2's gate bus (rmid) lies on the same line.
rep1_drain, rep1_source = rep1["stripes"]
rep2_drain, rep2_source = rep2["stripes"]
vg2_pad = stack((rep1_x + rep1["width"] + 0.5, m2["gate"][1] - 0.4,
                 rep1_x + rep1["width"] + 1.5, m2["gate"][3]), 1, 2)
vg2_bus = box("m1", m2["gate"][0], m2["gate"][1], vg2_pad[2], m2["gate"][3])
box("m1", rep1_drain[0], vg2_bus[1], rep1_drain[2], rep1_drain[3])

# rmid from rep1's source to rep2's drain and gate
box("m1", rep1_source[0], rep1_source[3] - 0.5, rep2_drain[2], rep1_source[3])
box("m1", rep2_drain[0], rep2["gate"][1], rep2["gate"][2], rep2["gate"][3])
box("m1", rep2_drain[0], rep2["gate"][1], rep2_drain[2], rep2_drain[3])

# rep2's source to a pad
tap_pad = box("m2", rep2_source[0] - 0.1, rep2_source[3] - 3.0, rep2_source[2] + 3.5, rep2_source[3])
cuts("via1", rep2_source[0] + 0.055, rep2_source[3] - 2.9, rep2_source[2] - 0.055, rep2_source[3] - 0.1,
     0.15, 0.17)

# guard ring of the thick-oxide devices, tied to ground on its left side only
hv_inner = (m2_x - 1.0, m2["gate"][1] - 1.2, rep2_x + rep2["width"] + 1.0, m2_y + m2_finger + 1.0)
hv_outer = ring(hv_inner, metal_sides=[("left", (hv_inner[1], m1_y - 1.0))])
box("hvi", *grow(hv_outer, 0.18))
left_side = (hv_outer[0], hv_inner[1], hv_inner[0], m1_y - 1.0)
cuts("via1", *grow(left_side, -0.13), 0.15, 0.17)
box("m2", m1_source[2] - 1.0, hv_outer[1], hv_inner[0] + 0.2, m1_y - 1.0)

# DIVIDER
res_x = hv_outer[2] + 6.0
res_y = 8.0
rtop, rbot = divider(res_x, res_y)
vddh_pad = pad_on_head(rtop[0], False, 3.0, 1)
vg2_res = pad_on_head(rtop[1], True, 3.0, 2)
tap_res = pad_on_head(rbot[0], False, 6.0, 3)
vss_res = pad_on_head(rbot[1], True, 3.0, 3)

# vg2 spine from the replicas up to rtop, and down to the decoupling
vg2_x = res_x - 3.0
vg2_spine_top = vg2_res[3]
stack((vg2_x, vg2_bus[1] - 0.4, vg2_x + 1.0, vg2_bus[3] + 0.4), 1, 2)
box("m2", vg2_pad[0], vg2_pad[1], vg2_x + 1.0, vg2_pad[3])

# rep2's source to rbot's lower head on m3
stack((tap_pad[2] - 1.0, tap_pad[1], tap_pad[2], tap_pad[3]), 2, 3)
tap_link_y = tap_res[1]
box("m3", tap_pad[2] - 1.0, tap_link_y, tap_pad[2], tap_pad[3])
box("m3", tap_pad[2] - 1.0, tap_link_y, tap_res[2], tap_link_y + 1.0)

# DECOUPLING
# thick-oxide MOS rows with the MIMs over them
decap_fingers = DECAP_NF * DECAP_COUNT
rows = math.ceil(decap_fingers / DECAP_ROW)
decap_finger = DECAP_W / DECAP_NF
row_pitch = max(decap_finger + 3.0, (MIM_L + 6.0) / rows)
decap_width = DECAP_ROW * DECAP_L + (DECAP_ROW + 1) * SD
decap_x = vg2_x - 3.0 - decap_width
decap_top = min(m1_source[1], m2["lower"][1], dn_tap[1]) - 12.0
decaps = []
for r in range(rows):
    nf = min(DECAP_ROW, decap_fingers - r * DECAP_ROW)
    y = decap_top - (r + 1) * row_pitch + 0.63
    decaps.append(mos(decap_x, y, nf, decap_finger, DECAP_L, hv=True, single=True, top_level=2))
# substrate taps above and below every row (the ring serves below the last), since the ring
# alone is too far from the middle of the rows
for d in decaps:
    for y in (d["diff"][3] + 0.6, d["diff"][1] - 1.5)[:1 if d is decaps[-1] else 2]:
        strip = tap((decap_x, y, decap_x + d["width"], y + 0.41), "p")
        cuts("via1", *grow(strip, -0.13), 0.15, 0.17)
decap_right = max(d["diff"][2] for d in decaps)
decap_inner = (decap_x - 1.0, decaps[-1]["gate"][1] - 1.2, decap_right + 1.0, decap_top + 1.0)
decap_outer = ring(decap_inner, metal_sides=[("top", (decap_inner[0], decap_inner[2])),
                                              ("bottom", (decap_inner[0], decap_inner[2]))])
box("hvi", *grow(decap_outer, 0.18))
for side in ((decap_inner[0], decap_outer[1], decap_inner[2], decap_inner[1]),
             (decap_inner[0], decap_inner[3], decap_inner[2], decap_outer[3])):
    cuts("via1", *grow(side, -0.13), 0.15, 0.17)

# decap gates to a vg2 spine on the right
vg2_low = min(d["gate"][1] for d in decaps)
for d in decaps:
    box("m1", d["gate"][0], d["gate"][1], vg2_x + 1.0, d["gate"][3])
box("m1", vg2_x, vg2_low, vg2_x + 1.0, vg2_bus[3])
box("m2", vg2_x, vg2_low, vg2_x + 1.0, vg2_spine_top)
for d in decaps:
    cuts("via1", vg2_x + 0.1, d["gate"][1], vg2_x + 0.9, d["gate"][3], 0.15, 0.17)
box("m2", vg2_x, vg2_res[1], vg2_res[2], vg2_res[3])

# MIM pair with one bottom plate
mim_right = vg2_x - 3.5
mim_y = decap_outer[1] + 2.0
capms = [mim(mim_right - (MIM_COUNT - k) * MIM_W - (MIM_COUNT - 1 - k) * 2.0, mim_y)
         for k in range(MIM_COUNT)]
plate = box("m3", capms[0][0] - 1.0, capms[0][1] - 1.0, capms[-1][2] + 1.0, capms[-1][3] + 1.0)

# ground plate in m2 over the rows, the ring and the MIM margin
vss_plate = box("m2", min(decap_outer[0], plate[0]), decap_outer[1], decap_outer[2], decap_outer[3])
for k in range(MIM_COUNT - 1):
    box("m4", capms[k][2], capms[k][1], capms[k + 1][0], capms[k][3])
# bottom plate to the ground plate in the margin, clear of the capm
cuts("via2", plate[0] + 0.1, plate[1] + 0.1, plate[2] - 0.1, plate[1] + 0.8, 0.2, 0.2)

# top plate to the vg2 spine through an island clear of the bottom plate
island = (vg2_x, capms[-1][3] - 6.0, vg2_x + 1.0, capms[-1][3] - 3.0)
stack(island, 2, 4)
box("m4", capms[-1][2] - 1.0, island[1], island[2], island[3])

# M1's source strap down to the ground plate, and rbot's end across on m3
stack((m1_source[0], vss_plate[3] - 2.0, m1_source[0] + 8.0, m1_source[1]), 2, 2)
box("m3", vss_res[0], vss_res[1], vss_res[2] + 4.0, vss_res[3])
box("m3", vss_res[2] + 3.0, plate[1] + 2.0, vss_res[2] + 4.0, vss_res[3])
box("m3", plate[2] - 1.0, plate[1] + 2.0, vss_res[2] + 4.0, plate[1] + 3.0)

# PORTS
label("m1", "drv", drv_spine)
label("m2", "g1", g1_strap)
label("m4", "drain", m2["lower"])
label("m2", "vg2", (vg2_x, vg2_bus[3], vg2_x + 1.0, vg2_spine_top))
label("m2", "vdd", dp["upper"])
label("m1", "vddh", vddh_pad)
label("m4", "vss", m1_source)

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_core.gds")
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
print(f"wrote {out}")
