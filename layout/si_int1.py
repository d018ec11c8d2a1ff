"""Layout of si_int1 with its SC CMFB, written to build/gds/si_int1.gds."""

import argparse
import os
import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}

STRIP = 0.8          # taps, and strips beside short gates, wide enough for a gate stub between two of them
BAR = 0.5            # poly bars that join the fingers above and below the diffusion
BAR_GAP = 0.45
ENDCAP = 0.15
TRACK_PITCH = 0.84
TRUNK_PITCH = 1.4
GROUP_GAP = 1.5
TAP_DROP = 1.6


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layers[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.cell.shapes(self.layers["met3_label"]).insert(db.DText(text, snap(x), snap(y)))


# schematic

def spice_lines(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line.split("$")[0].split() for line in text.lower().splitlines() if line.strip() and line[0] not in "*$"]


def read_schematic():
    """Every device of si_int1, its CMFB flattened in as xcmfb_*: {name: (model, nets, w, l)}."""
    devices, subckts, current = {}, {}, None
    for path in (ROOT / "cells/sc_cmfb.spice", ROOT / "cells/si_int1.spice"):
        for words in spice_lines(path):
            if words[0] == ".subckt":
                current = subckts.setdefault(words[1], {"ports": words[2:], "devices": []})
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0][0] in "xc":
                current["devices"].append(words)

    def add(subckt, prefix, nets):
        for words in subckts[subckt]["devices"]:
            name, params = words[0], dict(word.split("=") for word in words if "=" in word)
            rest = [word for word in words[1:] if "=" not in word]
            if rest[-1] in subckts:
                inner = dict(zip(subckts[rest[-1]]["ports"], (nets.get(net, prefix + net) for net in rest[:-1])))
                add(rest[-1], name + "_", inner)
            elif name[0] == "x":
                model = rest[-1].replace("sky130_fd_pr__", "")
                devices[prefix + name] = (model, [nets.get(net, prefix + net) for net in rest[:-1]],
                                          float(params.get("w", 0)), float(params.get("l", 0)))

    ports = subckts["si_int1"]["ports"]
    add("si_int1", "", {port: port for port in ports})
    return devices, ports


DEVICES, PORTS = read_schematic()


# device groups as (model, l, finger w, strip nets, gate nets, device names), with None for a dummy's gate

def simple(name, fingers=1):
    model, (drain, gate, source, _), w, l = DEVICES[name]
    strips = [source if n % 2 == 0 else drain for n in range(fingers + 1)]
    return model, l, snap(w / fingers), strips, [gate] * fingers, [name]


def centroid(first, second, order, dummy):
    """Units of two fingers around a shared drain, placed as in order (A and B), a dummy at each end."""
    model, (_, _, source, _), w, l = DEVICES[first]
    units = {"A": DEVICES[first], "B": DEVICES[second]}
    strips, gates = [source, source], [None]
    for unit in order:
        _, (drain, gate, unit_source, _), _, _ = units[unit]
        assert unit_source == source
        strips += [drain, source]
        gates += [gate, gate]
    gates.append(None)
    strips.append(source)
    fingers = 2 * order.count("A")
    assert dummy == source and units["B"][2] == w
    return model, l, snap(w / fingers), strips, gates, [first, second]


def mirror(name, units):
    """One device in units of two fingers around a shared drain, a dummy at each end."""
    model, (drain, gate, source, _), w, l = DEVICES[name]
    strips = [source, source] + [drain, source] * units + [source]
    gates = [None] + [gate] * (2 * units) + [None]
    return model, l, snap(w / (2 * units)), strips, gates, [name]


# drawing

def contact_column(drawing, x, y1, y2):
    """licon, li, mcon and metal1 up a strip from y1 to y2, the diffusion 0.04 past the end contacts."""
    count = max(1, int((y2 - y1 - 0.25) / 0.34) + 1)
    start = snap((y1 + y2) / 2 - (count - 1) * 0.17)
    for n in range(count):
        drawing.square("licon", x, start + n * 0.34, 0.17)
    li_bottom, li_top = start - 0.165, start + (count - 1) * 0.34 + 0.165
    drawing.box("li", x - 0.165, li_bottom, x + 0.165, li_top)
    cuts = max(1, int((li_top - li_bottom - 0.06 - 0.17) / 0.36) + 1)
    first = snap((li_bottom + li_top) / 2 - (cuts - 1) * 0.18)
    for n in range(cuts):
        drawing.square("mcon", x, first + n * 0.36, 0.17)
    drawing.box("met1", x - 0.145, first - 0.145, x + 0.145, first + (cuts - 1) * 0.36 + 0.145)
    return first + (cuts - 1) * 0.36 + 0.145


def poly_contact(drawing, x, y, width, metal=True):
    drawing.box("poly", x - max(width, 0.33) / 2, y - BAR / 2, x + max(width, 0.33) / 2, y + BAR / 2)
    drawing.square("licon", x, y, 0.17)
    drawing.square("npc", x, y, 0.37)
    drawing.square("li", x, y, 0.33)
    if metal:
        drawing.square("mcon", x, y, 0.17)
        drawing.box("met1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)


def mos(drawing, x, y, group):
    """One diffusion with its fingers. Returns the width and the pins (x, y, net) that rise to the channel."""
    model, l, w, strips, gates, _ = group
    # Narrow strips beside long gates keep the junctions on the fold node small.
    strip = STRIP if l < 0.5 else max(0.3, 0.87 - l)
    pitch, fingers = l + strip, len(gates)
    width = fingers * pitch + strip
    drawing.box("diff", x, y, x + width, y + w)
    drawing.box("psdm" if model.startswith("pfet") else "nsdm", x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    if model.endswith("lvt"):
        drawing.box("lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)

    pins = []
    for n, net in enumerate(strips):
        centre = x + strip / 2 + n * pitch
        pins.append((centre, contact_column(drawing, centre, y, y + w), net))

    real = list(dict.fromkeys(gate for gate in gates if gate))
    assert len(real) <= 2, f"{model}: at most two gate nets a diffusion"
    top_bar, bottom_bar = y + w + BAR_GAP, y - BAR_GAP - BAR
    head = top_bar + BAR / 2
    for n, gate in enumerate(gates):
        left = x + strip + n * pitch
        if gate is None:
            # A dummy's gate is tied in li to the strips on both sides, which carry its source net.
            assert strips[n] == strips[n + 1]
            drawing.box("poly", left, y - ENDCAP, left + l, head)
            poly_contact(drawing, left + l / 2, head, l, metal=False)
            for side in (n, n + 1):
                centre = x + strip / 2 + side * pitch
                drawing.box("li", centre - 0.165, y + w / 2, centre + 0.165, head + 0.165)
            drawing.box("li", left - strip / 2, head - 0.165, left + l + strip / 2, head + 0.165)
        elif gate == real[0]:
            drawing.box("poly", left, y - ENDCAP, left + l, top_bar)
        else:
            drawing.box("poly", left, bottom_bar + BAR, left + l, y + w + ENDCAP)

    for net, (bar, centre_y) in zip(real, ((top_bar, head), (bottom_bar, bottom_bar + BAR / 2))):
        lefts = [x + strip + n * pitch for n, gate in enumerate(gates) if gate == net]
        drawing.box("poly", lefts[0], bar, lefts[-1] + l, bar + BAR)
        poly_contact(drawing, lefts[0] + l / 2, centre_y, l)
        pins.append((lefts[0] + l / 2, centre_y + 0.175 if bar == top_bar else centre_y - 0.175, net))
    return width, pins


def tap(drawing, x, y, height, length, well):
    """A contacted tap at the row's left end, and a strip along under the row for the latch-up distance."""
    implant = "nsdm" if well else "psdm"
    drawing.box("tap", x, y - TAP_DROP, x + STRIP, y + height)
    drawing.box(implant, x - 0.125, y - TAP_DROP - 0.125, x + STRIP + 0.125, y + height + 0.125)
    drawing.box("tap", x, y - TAP_DROP, x + length, y - TAP_DROP + 0.41)
    drawing.box(implant, x - 0.125, y - TAP_DROP - 0.125, x + length + 0.125, y - TAP_DROP + 0.535)
    for n in range(int((length - STRIP) / 3.0)):
        drawing.square("licon", x + STRIP + 1.5 + n * 3.0, y - TAP_DROP + 0.205, 0.17)
        drawing.square("li", x + STRIP + 1.5 + n * 3.0, y - TAP_DROP + 0.205, 0.33)
    return x + STRIP / 2, contact_column(drawing, x + STRIP / 2, y, y + height)


def mim(drawing, x, y, size):
    """A square cap_mim_m3_1 with its lower left corner at (x, y), and a tab of bottom plate 3.3 um to the left."""
    drawing.box("capm", x, y, x + size, y + size)
    # A narrow margin of bottom plate around the top plate, and a tab for its via, since Magic
    # counts the fringe from the top plate's edge onto the plate around it as wiring.
    drawing.box("met3", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
    drawing.box("met3", x - 3.3, y + 0.3, x, y + 2.1)
    drawing.box("met4", x, y, x + size, y + size)
    count = int((size - 1.0) / 1.5) + 1
    offset = (size - (count - 1) * 1.5) / 2
    for i in range(count):
        for j in range(count):
            drawing.square("via3", x + offset + i * 1.5, y + offset + j * 1.5, 0.2)
    drawing.square("via3", x - 2.5, y + 1.2, 0.2)
    # top plate line and bottom plate line, at heights of their own within the cap
    return (y + size - 1.0, x), (y + 1.2, x - 2.5)


# placement, bottom row first

# The loop nodes come first, nearest the rows, with vss between the two sides and vdd after them.
LOOP = ["xp", "y_p", "g1_p", "g2_p", "vss", "g2_n", "g1_n", "y_n", "xn", "vdd"]
LOOP_NODES = set(LOOP) - {"vss", "vdd"}
# The CMFB's switched nodes keep their distance too, since coupling among them moves its charge sharing.
SPREAD = LOOP_NODES | {"cmfb_out", "cmfb_in"} | {net for _, nets, _, _ in DEVICES.values() for net in nets if net.startswith("xcmfb_")}


def sided(net):
    """Tracks and trunks in the order loop nodes, side p, shared, side n, so that the two sides never run side by side."""
    if net in LOOP:
        return -1, LOOP.index(net), net
    side = 0 if re.search(r"(_p|^inp|^o2p|ysp)$", net) else 2 if re.search(r"(_n|^inn|^o2n|ysn)$", net) else 1
    return side, 0, net


def spread(nets, pitch):
    """Offsets along a channel or the trunk region, a free pitch on each side of every spread net."""
    offsets, at = {}, 0.0
    for before, net in zip([None] + nets, nets):
        at += pitch * (before is not None) + pitch * (net in SPREAD or before in SPREAD)
        offsets[net] = at
    return offsets


def small(model, cmfb):
    """The short switches of one kind, those on loop nodes at the right end, nearest the trunks."""
    names = [name for name in DEVICES if DEVICES[name][0] == model and DEVICES[name][3] == 0.15
             and name.startswith("xcmfb") == cmfb]
    names.sort(key=lambda name: sum(net in LOOP_NODES for net in DEVICES[name][1]))
    return [simple(name) for name in names]


# Fingers are at most 13.5 um, so every diffusion is within the latch-up distance of its tap strip.
# Beyond that only the storage pairs are split for matching, and every other device takes the
# fewest fingers it can, because each extracted finger costs whole-circuit time. Each copy is
# trimmed to a width of its own against device 2, so the copies have a diffusion each with end
# dummies like device 2's, and their bias sinks, which match nothing drawn, have no dummies.
ROWS = [
    ("n", small("nfet_01v8", cmfb=True)),
    ("p", small("pfet_01v8", cmfb=True)),
    ("n", [simple("xbsink0_p", 2), simple("xbsink1_p", 2), simple("xbsink0_n", 2), simple("xbsink1_n", 2),
           simple("xmean_p", 2), simple("xmean_n", 2)]),
    ("n", small("nfet_01v8", cmfb=False)),
    ("n", [simple("xcasc_p", 3), simple("xcasc_n", 3), simple("xsink_p", 2), simple("xsink_n", 2)]),
    ("p", [simple("xysrc_p", 6), simple("xysrc_n", 6)]),
    ("p", [centroid("xstore1_p", "xstore2_p", "ABBAABBA", "vdd")]),
    ("p", [centroid("xstore1_n", "xstore2_n", "ABBAABBA", "vdd")]),
    ("p", small("pfet_01v8", cmfb=False)),
    ("p", [mirror("xcopy0_p", 2), mirror("xcopy1_p", 2), mirror("xcopy0_n", 2), mirror("xcopy1_n", 2)]),
    ("p", [simple("xcopyc0_p", 3), simple("xcopyc1_p", 3), simple("xcopyc0_n", 3), simple("xcopyc1_n", 3)]),
]

# nets of each cap: top plate, then bottom plate
CAPS = ["xcstore1_p", "xcstore2_p", "xcstore1_n", "xcstore2_n", "xcpd",
        "xcmfb_xsense_p", "xcmfb_xsense_n", "xcmfb_xrefresh_p", "xcmfb_xrefresh_n",
        "xcmfb_xrefresh2_p", "xcmfb_xrefresh2_n"]


def build():
    """Every terminal rises on metal1 to its net's metal2 track in the channel above its row, and nets
    that leave a channel run on metal3 trunks right of the rows. The MIM column beyond the trunks
    reaches them on metal4 lines at two heights of each cap."""
    drawing = Drawing("si_int1")
    drawn = [name for _, groups in ROWS for group in groups for name in group[5]]
    missing = set(DEVICES) - set(drawn) - set(CAPS)
    assert not missing and len(drawn) == len(set(drawn)), f"not placed once: {sorted(missing)}"

    # rows and their channels
    channels, y, right = [], 0.0, 0.0
    for kind, groups in ROWS:
        height = max(group[2] for group in groups)
        x = STRIP + 1.0
        pins = []
        for group in groups:
            width, found = mos(drawing, x, y, group)
            pins += found
            x += width + GROUP_GAP
        pins.append((*tap(drawing, 0, y, min(height, 4.0), x - GROUP_GAP, kind == "p"), "vdd" if kind == "p" else "vss"))
        if kind == "p":
            drawing.box("nwell", -1.0, y - TAP_DROP - 0.4, x - GROUP_GAP + 1.0, y + height + 1.2)
        right = max(right, x)
        nets = sorted({net for _, _, net in pins}, key=sided)
        tracks = {net: y + height + 1.5 + offset for net, offset in spread(nets, TRACK_PITCH).items()}
        channels.append((pins, tracks))
        y = max(max(tracks.values()) + TRACK_PITCH + 2.5, y + height + 4.6)

    # trunks for nets that leave their channel, reach a cap or are ports
    cap_nets = [net for name in CAPS for net in DEVICES[name][1]]
    seen = [net for _, tracks in channels for net in tracks]
    trunk_nets = sorted(set(PORTS + [net for net in seen if seen.count(net) > 1] + cap_nets), key=sided)
    trunk_left = right + 1.0
    trunks = {net: trunk_left + offset for net, offset in spread(trunk_nets, TRUNK_PITCH).items()}
    reach = {net: [] for net in trunk_nets}

    for pins, tracks in channels:
        for net, track in tracks.items():
            xs = [x for x, _, pin_net in pins if pin_net == net]
            end = trunks[net] + 0.3 if net in trunks else max(xs) + 0.2
            drawing.box("met2", min(xs) - 0.2, track - 0.17, end, track + 0.17)
            if net in trunks:
                drawing.square("via2", trunks[net], track, 0.2)
                reach[net].append(track)
        for x, start, net in pins:
            track = tracks[net]
            drawing.box("met1", x - 0.145, start - 0.1, x + 0.145, track + 0.16)
            drawing.square("via", x, track, 0.15)

    # caps, the CMFB's upwards from the bottom beside its rows, the others downwards from the top
    cap_left = max(trunks.values()) + 5.0
    top, bottom = y, -TAP_DROP
    for name in CAPS:
        _, (top_net, bottom_net), size, length = DEVICES[name]
        assert size == length
        if name.startswith("xcmfb"):
            (top_y, top_x), (bottom_y, bottom_x) = mim(drawing, cap_left, bottom, size)
            bottom += size + 2.5
        else:
            top -= size + 2.5
            (top_y, top_x), (bottom_y, bottom_x) = mim(drawing, cap_left, top, size)
        drawing.box("met4", trunks[top_net] - 0.3, top_y - 0.25, top_x, top_y + 0.25)
        drawing.box("met4", trunks[bottom_net] - 0.3, bottom_y - 0.25, bottom_x + 0.3, bottom_y + 0.25)
        for net, line_y in ((top_net, top_y), (bottom_net, bottom_y)):
            drawing.square("via3", trunks[net], line_y, 0.2)
        reach[top_net].append(top_y)
        reach[bottom_net].append(bottom_y)

    for net, x in trunks.items():
        low, high = min(reach[net]) - 0.7, max(reach[net]) + 0.7
        drawing.box("met3", x - 0.2, low, x + 0.2, max(high, low + 1.0))
        if net in PORTS:
            drawing.label(net, x, low + 0.3)
    return drawing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/gds/si_int1.gds"))
    parser.add_argument("--png", help="also write a picture of the layout, 400 pixels wide")
    args = parser.parse_args()
    drawing = build()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(args.out)
    if args.png:
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(args.out)
        view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
        view.max_hier()
        view.zoom_fit()
        box = drawing.cell.dbbox()
        Path(args.png).parent.mkdir(parents=True, exist_ok=True)
        view.save_image(args.png, 400, int(400 * box.height() / box.width()))


if __name__ == "__main__":
    main()
