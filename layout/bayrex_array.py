#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bayrex_array.py  six-stage rectifier array layout
# ---------------------------------------------------------------------------
"""Layout of bayrex_array.

    python3 layout/bayrex_array.py [OUT_DIR]    (default build/layout)
"""

import os
import pathlib
import subprocess
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout")

# ---------------------------------------------------------------- layers
LAYERS = {
    "diff": (65, 20),
    "m1":   (68, 20), "via1": (68, 44),
    "m2":   (69, 20), "via2": (69, 44),
    "m3":   (70, 20), "via3": (70, 44),
    "m4":   (71, 20),
}
PIN    = {"m2": (69, 16), "m3": (70, 16)}
TEXT   = {"m2": (69, 5), "m3": (70, 5)}
CUT    = {"via1": 0.15, "via2": 0.2, "via3": 0.2}
METALS = ["m1", "m2", "m3", "m4"]
GRID   = 0.005

# ---------------------------------------------------------------- pitches
LINE        = 0.5    # m3 tracks from device terminals
UPPER       = 0.6    # m4 tracks from sinks and caps
LINE_PITCH  = 1.3
TRUNK       = 0.6    # m2, one a net in each column
TRUNK_PITCH = 1.3
PUMP_TRUNK  = 1.2
DEVICE_GAP  = 3.8
SEGMENT     = 170    # xhigh_po segment, um
SPINE       = 6.0    # RF spine width
BUS         = 1.5
BUS_PITCH   = 3.5

# gate contacts above the fingers only, since the source and drain leads
# leave below; metal on the guard ring's left side for the body tie
MOS_OPTIONS = "topc 1 botc 0 viagl 100 full_metal 1"
RES_OPTIONS = "viagl 100 full_metal 1"

# ---------------------------------------------------------------- circuit
# stage: wpass, ccw, cbw, cow
NARROW = {1: (24, 25, 15, 25), 2: (24, 25, 15, 25), 3: (24, 25, 15, 25),
          4: (16, 15, 10, 20), 5: (16, 15, 10, 20), 6: (16, 15, 10, 20)}
# stage: tap nfet and pfet widths
TAP    = {1: (40, 80), 2: (40, 80), 3: (40, 80), 4: (4, 4), 5: (4, 4), 6: (4, 4)}


def fingers(width, length):
    """Finger width and count for a total width."""
    # At L = 0.15 um the generator alternates the gate contacts above and
    # below the fingers, which the source and drain leads cross: one finger.
    if width <= 8 or length < 0.3:
        return width, 1
    # Fingers of 7 um and more keep the model bin of the whole device.
    for size in (8, 10, 7):
        if abs(width / size - round(width / size)) < 1e-9:
            return size, round(width / size)
    raise ValueError(width)


def mos(kind, width, length, drain, gate, source, body):
    return {"kind": kind, "w": width, "l": length, "nets": (drain, gate, source, body)}


def stage_column(k):
    wpass, ccw, cbw, cow = NARROW[k]
    out, x, gr, gc, gh = f"OUT{k}", f"X{k}", f"GR{k}", f"GC{k}", f"GH{k}"
    nin = "VSS" if k == 1 else f"OUT{k - 1}"
    bottom = x if k == 1 else f"B{k}"
    sink = "VSS" if k == 1 else f"PK{k}"
    ns, nh, pk, pkb = f"NS{k}", f"NH{k}", f"PK{k}", f"PKB{k}"
    lvt, nlvt, hvt = "pfet_01v8_lvt", "nfet_01v8_lvt", "pfet_01v8_hvt"
    devices = [
        mos(lvt, wpass, 0.35, out, gr, x, out),
        mos(lvt, wpass, 0.35, x, gc, nin, out),
    ]
    if k > 1:
        devices += [mos(nlvt, 2, 0.15, bottom, pkb, x, "VSS"),
                    mos(lvt, 2, 0.35, bottom, pk, x, "VMAX")]
    devices += [
        mos(nlvt, 1, 0.15, ns, x, sink, "VSS"),
        mos(nlvt, 1, 0.15, nh, x, sink, "VSS"),
        mos(lvt, 1, 0.35, gr, gr, out, out),
        mos(lvt, 4, 0.35, gh, gh, out, out),
        mos(lvt, 0.42, 0.35, gh, gh, gc, out),
        mos(lvt, 0.42, 0.35, gc, gh, out, out),
    ]
    if k > 1:
        devices += [mos(hvt, 0.42, 4, net, pkb, "VMAX", "VMAX") for net in (gr, gc, gh)]
    tn, tp = TAP[k]
    taps = [mos("nfet_01v8", tn, 0.15, out, f"TN{k}", "VRF", "VSS"),
            mos(lvt, tp, 0.35, out, f"TP{k}", "VRF", "VMAX")]
    resistors = [(gr, ns, 16), (gh, nh, 16)]
    caps = [(ccw, x, "RF"), (cbw, gc, bottom), (6, gr, out), (4, gh, out), (cow, out, "VSS")]
    return {"devices": devices, "taps": taps, "resistors": resistors, "caps": caps, "sinks_above": True,
            "pump": x, "labels": [x, gr, gc, gh, out] + ([bottom] if k > 1 else [])}


def wide_column():
    lvt, well = "pfet_01v8_lvt", "WELLW"
    devices = [
        mos(lvt, 64, 0.35, "OUT1", "GRW", "XW", well),
        mos(lvt, 64, 0.35, "XW", "GCW", "VSS", well),
        mos("nfet_01v8_lvt", 1, 0.15, "NSW", "XW", "PW1", "VSS"),
        mos(lvt, 3, 0.35, "GRW", "GRW", "OUT1", well),
        mos(lvt, 3, 0.35, "GCW", "GRW", "OUT1", well),
        mos(lvt, 0.42, 0.35, well, well, "GCW", well),
        mos("pfet_01v8_hvt", 0.42, 4, "GRW", "PWB1", "VMAX", "VMAX"),
        mos("pfet_01v8_hvt", 0.42, 4, "GCW", "PWB1", "VMAX", "VMAX"),
        mos("pfet_01v8", 20, 0.15, well, "PW1", "OUT1", "VMAX"),
        mos("pfet_01v8", 1, 0.15, well, "PWB1", "VMAX", "VMAX"),
    ]
    resistors = [("GRW", "NSW", 2)]
    caps = [(40, "XW", "RF"), (25, "GCW", "XW"), (10, "GRW", "OUT1"), (20, well, "VSS"), (30, "OUT1", "VSS")]
    return {"devices": devices, "taps": [], "resistors": resistors, "caps": caps, "sinks_above": False,
            "pump": "XW", "labels": ["XW", "GRW", "GCW"]}


# ---------------------------------------------------------------- device cells
def generate(columns):
    """Runs Magic's generators once for each distinct device; returns key: cell name."""
    specs = {}
    for column in columns:
        for device in column["devices"] + column["taps"]:
            size, count = fingers(device["w"], device["l"])
            device["key"] = f"{device['kind']}_w{size}_l{device['l']}_nf{count}"
            specs[device["key"]] = f"sky130_fd_pr__{device['kind']} w {size} l {device['l']} nf {count} {MOS_OPTIONS}"
        for _, _, count in column["resistors"]:
            specs[f"xhigh_nx{count}"] = f"sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l {SEGMENT} nx {count} {RES_OPTIONS}"
        for size, _, _ in column["caps"]:
            specs[f"mim_{size}"] = f"sky130_fd_pr__cap_mim_m3_1 w {size} l {size}"

    script = ["set names [open devices.txt w]", "cellname create devices"]
    for index, (key, spec) in enumerate(specs.items()):
        kind, *values = spec.split()
        script += [f"set cell [magic::gencell_makecell sky130::{kind} {' '.join(values)}]",
                   f"puts $names \"{key} $cell\"",
                   "load devices", f"box {index * 60}um 0 {index * 60}um 0", "getcell $cell"]
    script += ["close $names", "load devices", "gds write devices.gds", "quit -noprompt"]

    OUT.mkdir(parents=True, exist_ok=True)
    for stale in ("devices.gds", "devices.txt"):
        (OUT / stale).unlink(missing_ok=True)
    (OUT / "devices.tcl").write_text("\n".join(script) + "\n")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "devices.tcl"], cwd=OUT,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (OUT / "devices.log").write_text(run.stdout + run.stderr)
    if run.returncode or not (OUT / "devices.gds").exists():
        sys.exit(f"Magic failed; see {OUT / 'devices.log'}")
    names = dict(line.split() for line in (OUT / "devices.txt").read_text().splitlines())
    if set(names) != set(specs):
        sys.exit(f"Magic drew {len(names)} of {len(specs)} devices; see {OUT / 'devices.log'}")
    return names


# ---------------------------------------------------------------- drawing
def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.lines = {"m3": [], "m4": []}

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pad(self, layer, x, y, half=0.25):
        x, y = snap(x), snap(y)
        self.box(layer, x - half, y - half, x + half, y + half)

    def cut(self, via, x, y):
        half = CUT[via] / 2
        x, y = snap(x), snap(y)
        self.box(via, x - half, y - half, x + half, y + half)

    def stack(self, x, y, low, high):
        """Vias from metal low up to metal high at one point, with a pad on every metal."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.pad(METALS[level], x, y)
        for level in range(first, last):
            self.cut(f"via{level + 1}", x, y)

    def label(self, layer, x, y, text, port):
        spec = PIN[layer] if port else TEXT[layer]
        x, y = snap(x), snap(y)
        index = self.layout.layer(*spec)
        if port:
            self.top.shapes(index).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(index).insert(db.DText(text, x, y))

    def track(self, y, x0, x1, layer="m3"):
        """A horizontal track at y, refused where it would touch one already drawn."""
        low, high = min(x0, x1), max(x0, x1)
        width = LINE if layer == "m3" else UPPER
        for other, a, b in self.lines[layer]:
            if abs(other - y) < LINE_PITCH - 1e-6 and a < high + 0.5 and low < b + 0.5:
                raise RuntimeError(f"{layer} track at {y:.2f} from {low:.2f} to {high:.2f} meets one at {other:.2f}")
        self.lines[layer].append((y, low, high))
        self.box(layer, low - width / 2, y - width / 2, high + width / 2, y + width / 2)

    def clear(self, y, x0, x1, layer):
        return all(abs(other - y) >= LINE_PITCH or not (a < max(x0, x1) + 0.5 and min(x0, x1) < b + 0.5)
                   for other, a, b in self.lines[layer])

    def free(self, low, high, x0, x1, landing):
        """Lowest y in [low, high] for an m4 track from x0 to x1 whose m3 landing at x1 is clear."""
        y = snap(low)
        while y <= high + 1e-9:
            if self.clear(y, x0, x1, "m4") and self.clear(y, landing, landing, "m3"):
                return y
            y = snap(y + 0.05)
        raise RuntimeError(f"no free m4 track between {low:.2f} and {high:.2f}")


def boxes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    found = []
    for shape in cell.shapes(index).each():
        found.append(shape.dbox if shape.is_box() else shape.dpolygon.bbox())
    return sorted(found, key=lambda b: (b.left, b.bottom))


def place(drawing, name, x, y):
    """Places a device cell with its bounding box's lower left corner at x, y."""
    layout = drawing.layout
    cell = layout.cell(name)
    frame = cell.dbbox()
    dx, dy = snap(x - frame.left), snap(y - frame.bottom)
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
    return cell, frame.moved(dx, dy), dx, dy


# ---------------------------------------------------------------- devices
def draw_mos(drawing, name, x, y):
    """Places a MOS cell and brings its gate, source, drain and body to points."""
    cell, frame, dx, dy = place(drawing, name, x, y)
    layout = drawing.layout
    diff = boxes(layout, cell, "diff")[0].moved(dx, dy)
    metal = [b.moved(dx, dy) for b in boxes(layout, cell, "m1")]
    stripes = sorted((b for b in metal if abs(b.bottom - diff.bottom) < 0.03 and abs(b.top - diff.top) < 0.03), key=lambda b: b.left)
    pads = sorted((b for b in metal if b.bottom > diff.top and b.height() < 0.6), key=lambda b: b.left)
    guard = min(metal, key=lambda b: b.left)

    drain_y, source_y = frame.bottom - 0.5, frame.bottom - 1.8
    sources, drains = stripes[0::2], stripes[1::2]
    for stripe in sources:
        drawing.box("m1", stripe.left, source_y - 0.25, stripe.right, stripe.bottom)
    for stripe in drains:
        middle = stripe.center().x
        drawing.box("m1", stripe.left, drain_y - 0.25, stripe.right, stripe.bottom)
        drawing.box("m1", middle - 0.145, drain_y - 0.25, middle + 0.145, drain_y + 0.25)
        drawing.cut("via1", middle, drain_y)
    drawing.box("m1", sources[0].left - 0.3, source_y - 0.25, sources[-1].right + 0.3, source_y + 0.25)
    drawing.box("m2", drains[0].center().x - 0.3, drain_y - 0.25, drains[-1].center().x + 0.3, drain_y + 0.25)

    drawing.box("m1", pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
    gate_x, gate_y = pads[0].center().x, frame.top + 0.45
    drawing.box("m1", gate_x - 0.15, pads[0].bottom, gate_x + 0.15, gate_y)
    body_x, body_y = guard.center().x - 0.1, diff.center().y

    source_x, drain_x = sources[0].center().x, drains[0].center().x
    drawing.stack(source_x, source_y, "m1", "m3")
    drawing.stack(drain_x, drain_y, "m2", "m3")
    drawing.stack(gate_x, gate_y, "m1", "m3")
    drawing.stack(body_x, body_y, "m1", "m3")
    terminals = {"d": (drain_x, drain_y), "g": (gate_x, gate_y), "s": (source_x, source_y), "b": (body_x, body_y)}
    return frame, terminals


def draw_resistor(drawing, name, x, y):
    """Places a row of xhigh_po segments and joins them in series, end to end."""
    cell, frame, dx, dy = place(drawing, name, x, y)
    metal = [b.moved(dx, dy) for b in boxes(drawing.layout, cell, "m1")]
    guard = min(metal, key=lambda b: b.left)
    ends = [b for b in metal if b is not guard and b.height() < 3]
    tops = sorted((b for b in ends if b.center().y > frame.center().y), key=lambda b: b.left)
    bottoms = sorted((b for b in ends if b.center().y < frame.center().y), key=lambda b: b.left)
    for index in range(len(tops) - 1):
        row = bottoms if index % 2 == 0 else tops
        left, right = row[index], row[index + 1]
        middle = left.center().y
        drawing.box("m1", left.left, middle - 0.25, right.right, middle + 0.25)
    first, last = tops[0], tops[-1]
    start = (first.center().x, first.bottom + 0.45)
    finish = (last.center().x, last.top - 0.45)
    return frame, start, finish, guard


def draw_cap(drawing, name, x, y):
    """Places a MIM cap with its m3 plate's lower left corner at x, y; returns its plate and top plate."""
    layout = drawing.layout
    cell = layout.cell(name)
    plate = max(boxes(layout, cell, "m3"), key=lambda b: b.area())
    dx, dy = snap(x - plate.left), snap(y - plate.bottom)
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
    top = max(boxes(layout, cell, "m4"), key=lambda b: b.area()).moved(dx, dy)
    return plate.moved(dx, dy), top


# ---------------------------------------------------------------- one column
def cap_stack_top(column, cells, layout):
    """Top of a column's stack of caps, which starts on the RF spine."""
    plates = [max(boxes(layout, layout.cell(cells[f"mim_{size}"]), "m3"), key=lambda b: b.area()) for size, _, _ in column["caps"]]
    return SPINE - 1.0 + sum(plate.height() + 3.0 for plate in plates)


def draw_column(drawing, column, cells, left, floor, ceiling, needed=None):
    """Devices on the left, net trunks in the middle, caps and sinks on the right."""
    layout = drawing.layout
    device_width = max(layout.cell(cells[d["key"]]).dbbox().width() for d in column["devices"] + column["taps"])
    nets = []
    landings = {}

    def land(net, y, x):
        if net not in nets:
            nets.append(net)
        landings.setdefault(net, []).append((y, x))

    # devices, bottom to top
    y = floor + 2.2
    for device in column["devices"]:
        frame, points = draw_mos(drawing, cells[device["key"]], left, y)
        for terminal, net in zip("dgsb", device["nets"]):
            land(net, points[terminal][1], points[terminal][0])
        y = frame.top + DEVICE_GAP
    device_top = y

    # tap gates, top down from the V_RF side
    y = ceiling
    for device in reversed(column["taps"]):
        height = layout.cell(cells[device["key"]]).dbbox().height()
        frame, points = draw_mos(drawing, cells[device["key"]], left, y - height)
        for terminal, net in zip("dgsb", device["nets"]):
            land(net, points[terminal][1], points[terminal][0])
        y = frame.bottom - DEVICE_GAP
    if y < device_top:
        raise RuntimeError(f"tap gates reach down to the stage's devices at {y:.2f}")

    # trunks, the pump node first and widest. A sink or cap lands on a second
    # trunk to the right where device tracks cover its net's first trunk;
    # needed names the nets that a trial run found so.
    # The sinks' switched ends sit beside the pump node, away from the held
    # gate nodes: beside the clamp reference, the switched end coupled about
    # 12 fF into its 4 um MIM at RF.
    pump = column["pump"]
    switched = [resistor[1] for resistor in column["resistors"]]
    order = [pump] + [n for n in switched if n in nets] + [n for n in nets if n != pump and n not in switched]
    second = []
    for cap in column["caps"]:
        second += [n for n in cap[1:] if n not in second and n != "RF"]
    for resistor in column["resistors"]:
        second += [n for n in resistor[:2] if n not in second]
    second += [] if "VSS" in second else ["VSS"]
    if needed is not None:
        second = [n for n in second if n in needed]
    trunk_left = snap(left + device_width + 2.0)
    trunk_x = {net: trunk_left + (PUMP_TRUNK / 2 if i == 0 else PUMP_TRUNK + 0.7 + (i - 1) * TRUNK_PITCH + TRUNK / 2)
               for i, net in enumerate(order)}
    second_left = snap(trunk_x[order[-1]] + TRUNK / 2 + 2.0)
    second_x = {net: second_left + i * TRUNK_PITCH + TRUNK / 2 for i, net in enumerate(second)}
    right = second_left + len(second) * TRUNK_PITCH + 2.0
    seconds = {}

    # device tracks
    for net in nets:
        for ty, tx in landings[net]:
            drawing.track(ty, tx, trunk_x[net])

    # m4 tracks from sinks and caps
    def lift(net, px, low, high):
        trunk = trunk_x[net]
        try:
            ty = drawing.free(low, high, px, trunk, trunk)
        except RuntimeError:
            if net not in second_x:
                raise
            trunk = second_x[net]
            ty = drawing.free(low, high, px, trunk, trunk)
            seconds.setdefault(net, []).append(ty)
        else:
            landings[net].append((ty, px))
        drawing.track(ty, px, trunk, "m4")
        drawing.stack(trunk, ty, "m2", "m4")
        return ty

    # caps, the coupling cap on the RF spine
    cap_left = right
    cap_right = cap_left
    y = SPINE - 1.0
    for size, top_net, bottom_net in column["caps"]:
        plate, top = draw_cap(drawing, cells[f"mim_{size}"], cap_left + 1.6, y)
        lift(top_net, top.left + 0.6, max(plate.bottom + 1.0, SPINE + 1.5), plate.top - 1.0)
        if bottom_net != "RF":
            stub_x = plate.left - 1.0
            bottom_y = lift(bottom_net, stub_x, plate.bottom + 1.0, plate.top - 1.0)
            drawing.box("m3", stub_x - 0.3, bottom_y - 0.3, plate.left + 0.5, bottom_y + 0.3)
            drawing.stack(stub_x, bottom_y, "m3", "m4")
        y = plate.top + 3.0
        cap_right = max(cap_right, plate.right)
    caps_top = y

    # sinks, over the caps or beside them, with their tracks above the caps
    if column["sinks_above"]:
        x, y = cap_left + 1.6, caps_top
    else:
        x, y = cap_right + 3.0, floor + 1.0
    sink_top = floor
    for start_net, end_net, count in column["resistors"]:
        frame, start, finish, guard = draw_resistor(drawing, cells[f"xhigh_nx{count}"], x, y)
        for net, (px, py) in ((start_net, start), (end_net, finish)):
            ty = lift(net, px, max(caps_top, py - 30.0), py + 5.0)
            drawing.stack(px, py, "m1", "m2")
            drawing.box("m2", px - 0.25, py, px + 0.25, ty)
            drawing.stack(px, ty, "m2", "m4")
        body_x = guard.center().x - 0.1
        body_y = lift("VSS", body_x, max(caps_top, frame.bottom + 3.0), frame.top - 3.0)
        drawing.stack(body_x, body_y, "m1", "m4")
        x = frame.right + 2.0
        sink_top = max(sink_top, frame.top)
    top = max(device_top, sink_top + 6.0, caps_top)
    right = max(x, cap_right + 2.0)

    # joins of the two trunks, as low as they fit
    for net in [n for n in second if n in seconds]:
        ys = seconds[net]
        join = drawing.free(floor + 1.0, top, trunk_x[net], second_x[net], trunk_x[net])
        drawing.track(join, trunk_x[net], second_x[net], "m4")
        drawing.stack(trunk_x[net], join, "m2", "m4")
        drawing.stack(second_x[net], join, "m2", "m4")
        landings[net].append((join, trunk_x[net]))
        low, high = min(ys + [join]), max(ys + [join])
        drawing.box("m2", second_x[net] - TRUNK / 2, low - 0.4, second_x[net] + TRUNK / 2, high + 0.4)

    return {"trunk_x": trunk_x, "landings": landings, "right": right, "top": top, "order": order,
            "second": set(seconds)}


# ---------------------------------------------------------------- array
def main():
    columns = [wide_column()] + [stage_column(k) for k in range(1, 7)]
    cells = generate(columns)

    layout = db.Layout()
    layout.read(str(OUT / "devices.gds"))
    layout.delete_cell(layout.cell("devices").cell_index())
    top = layout.create_cell("bayrex_array")
    drawing = Drawing(layout, top)

    floor = SPINE + 0.5
    sinks = layout.cell(cells["xhigh_nx16"]).dbbox().height()
    ceiling = max((cap_stack_top(column, cells, layout) if column["sinks_above"] else floor + 1.0) + sinks for column in columns)
    # each column twice: a trial finds the second trunks that it needs
    placed, left = [], 0.0
    for column in columns:
        trial = Drawing(layout, layout.create_cell("trial"))
        needed = draw_column(trial, column, cells, left, floor, ceiling)["second"]
        layout.delete_cell(trial.top.cell_index())
        placed.append(draw_column(drawing, column, cells, left, floor, ceiling, needed))
        drawing.lines = {"m3": [], "m4": []}
        left = snap(placed[-1]["right"] + 3.0)
    width = left - 3.0

    # buses along the top
    rows = max(p["top"] for p in placed) + 2.0
    bus_y = {"VSS": rows, "VMAX": rows + BUS_PITCH, "odd": rows + 2 * BUS_PITCH,
             "even": rows + 3 * BUS_PITCH, "VRF": rows + 4 * BUS_PITCH}
    edge = rows + 5 * BUS_PITCH
    reach = {}
    for column, info in zip(columns, placed):
        for net in info["order"]:
            ys = [y for y, _ in info["landings"].get(net, [])]
            if not ys:
                continue
            low, high = min(ys), max(ys)
            bus = net if net in ("VSS", "VMAX", "VRF") else None
            if net.startswith("OUT"):
                bus = "odd" if int(net[3:]) % 2 else "even"
            port = net[:2] in ("PK", "TN", "TP", "PW")
            if bus:
                high = bus_y[bus]
                reach.setdefault((bus, net), []).append(info["trunk_x"][net])
                drawing.cut("via2", info["trunk_x"][net], bus_y[bus])
            if port:
                high = edge
            half = (PUMP_TRUNK if net == column["pump"] else TRUNK) / 2
            x = info["trunk_x"][net]
            drawing.box("m2", x - half, low - 0.4, x + half, high + 0.4)
            for y, _ in info["landings"][net]:
                drawing.cut("via2", x, y)
                drawing.pad("m2", x, y, 0.3)
            if port:
                drawing.label("m2", x, edge, net, True)
            elif net in column["labels"]:
                drawing.label("m2", x, (low + high) / 2, net, False)

    for (bus, net), xs in reach.items():
        y = bus_y[bus]
        if bus in ("VSS", "VMAX", "VRF"):
            xs = [0.0, width]
        drawing.box("m3", min(xs) - 0.6, y - BUS / 2, max(xs) + 0.6, y + BUS / 2)
        if bus in ("VSS", "VMAX", "VRF"):
            drawing.label("m3", 1.0, y, net, True)

    # RF spine and its pin
    drawing.box("m3", 0.0, 0.0, width, SPINE)
    drawing.label("m3", 1.0, SPINE / 2, "RF", True)

    # slice controls with no load
    x = 1.0
    for net in ("PW2", "PW3", "PWB2", "PWB3"):
        drawing.box("m2", x - TRUNK / 2, edge - 2.0, x + TRUNK / 2, edge + 0.4)
        drawing.label("m2", x, edge, net, True)
        x += TRUNK_PITCH

    OUT.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT / "bayrex_array.gds"))
    box = top.dbbox()
    print(f"bayrex_array {box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    main()
