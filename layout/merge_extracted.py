#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_extracted.py  extracted array netlist for simulation
# ---------------------------------------------------------------------------
"""python3 layout/merge_extracted.py EXTRACTED OUT

Magic's extraction of bayrex_array gives every sink as its straight segments
and every wide device as its fingers. Each res_xhigh_po instance is a
behavioural resistor evaluated at every time step, so the 194 segments made
a 100 ns array run five times slower than the schematic. The segments of a
sink are joined here into one resistor of their summed length, and the
capacitance of each joint is split equally between the two ends of the
chain, so the total stays. Parallel fingers of one device become one
instance with m, carrying each finger's mean junction geometry, and mult,
so that the kit's mismatch is drawn for the whole device.
"""

import collections
import sys

RESISTOR = "sky130_fd_pr__res_xhigh_po"
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(RuntimeError):
    pass


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def parse(text):
    """Header, body lines and footer of the one subcircuit in the text."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("expected exactly one .subckt with its .ends")
    body = lines[starts[0] + 1:ends[0]]
    if any(line.startswith("+") for line in body):
        raise NetlistError("continuation lines are not expected in an extracted netlist")
    return lines[:starts[0] + 1], body, lines[ends[0]:]


def split_body(body):
    resistors, devices, capacitors, others = [], [], [], []
    for line in body:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        kind = fields[0][0].upper()
        if kind == "C":
            try:
                value = float(fields[3])
            except (IndexError, ValueError):
                raise NetlistError(f"unread capacitor: {line}") from None
            if len(fields) != 4:
                raise NetlistError(f"unread capacitor: {line}")
            capacitors.append([fields[0], fields[1], fields[2], value])
        elif kind == "X" and fields[4].startswith(RESISTOR):
            resistors.append(fields)
        elif kind == "X" and "fet" in fields[5]:
            devices.append(fields)
        elif kind == "X":
            others.append(line)
        else:
            raise NetlistError(f"unread element: {line}")
    return resistors, devices, capacitors, others


# ---------------------------------------------------------------- series sinks
def join_chains(resistors, devices, others):
    """Chains of resistor segments joined at nodes that nothing else touches."""
    touched = collections.Counter()
    for fields in devices:
        touched.update(fields[1:5])
    for line in others:
        touched.update(field for field in line.split()[1:] if "=" not in field)
    ends = collections.defaultdict(list)
    for index, fields in enumerate(resistors):
        ends[fields[1]].append(index)
        ends[fields[2]].append(index)
        touched[fields[3]] += 1
    joints = {node for node, users in ends.items() if len(users) == 2 and touched[node] == 0}

    chains, used = [], set()
    for index, fields in enumerate(resistors):
        if index in used:
            continue
        members, terminals = [index], []
        used.add(index)
        for node in (fields[1], fields[2]):
            previous = index
            while node in joints:
                following = next(other for other in ends[node] if other != previous)
                if following in used:
                    raise NetlistError(f"resistor loop through {node}")
                used.add(following)
                members.append(following)
                segment = resistors[following]
                node = segment[2] if segment[1] == node else segment[1]
                previous = following
            terminals.append(node)
        chains.append((members, terminals))
    return chains, joints


def merged_resistors(resistors, chains):
    lines, joint_ends = [], {}
    for number, (members, (first, last)) in enumerate(chains):
        models = {resistors[index][4] for index in members}
        bodies = {resistors[index][3] for index in members}
        if len(models) != 1 or len(bodies) != 1:
            raise NetlistError(f"a resistor chain mixes models or bodies: {sorted(models | bodies)}")
        length = sum(float(parameters(resistors[index][5:])["l"]) for index in members)
        extra = {key: value for key, value in parameters(resistors[members[0]][5:]).items() if key != "l"}
        settings = " ".join([f"l={length:g}"] + [f"{key}={value}" for key, value in extra.items()])
        lines.append(f"XR{number} {first} {last} {bodies.pop()} {models.pop()} {settings}")
        for index in members:
            for node in resistors[index][1:3]:
                joint_ends[node] = (first, last)
    return lines, joint_ends


def moved_capacitors(capacitors, joints, joint_ends):
    """Each capacitor from a joint to another net, split equally between its chain's ends.

    A capacitor between two points of one sink (neighbouring segments, or a
    segment and the sink's own end) is inside the distributed resistor and
    drops out; its total is returned with the lines. Put across the ends, it
    would couple the sink's switched end into V_AUX at RF, which the sink's
    own RC (about 1 us) prevents.
    """
    totals, inside = collections.defaultdict(float), 0.0
    for _, top, bottom, value in capacitors:
        chains = {joint_ends[node] for node in (top, bottom) if node in joints}
        if len(chains) == 1 and {top, bottom} <= joints | set(next(iter(chains))):
            inside += value
            continue
        tops = joint_ends[top] if top in joints else (top,)
        bottoms = joint_ends[bottom] if bottom in joints else (bottom,)
        share = value / (len(tops) * len(bottoms))
        for a in tops:
            for b in bottoms:
                if a == b:
                    inside += share
                else:
                    totals[tuple(sorted((a, b)))] += share
    lines = [f"C{number} {a} {b} {value:.6g}" for number, ((a, b), value) in enumerate(sorted(totals.items()))]
    return lines, inside


# ---------------------------------------------------------------- parallel fingers
def merged_devices(devices):
    groups = collections.OrderedDict()
    for fields in devices:
        drain, gate, source, body, model = fields[1:6]
        settings = parameters(fields[6:])
        key = (model, gate, body, frozenset((drain, source)), settings["w"], settings["l"])
        if drain > source:
            drain, source = source, drain
            settings["ad"], settings["as"] = settings["as"], settings["ad"]
            settings["pd"], settings["ps"] = settings["ps"], settings["pd"]
        groups.setdefault(key, []).append((drain, source, settings))
    lines = []
    for number, ((model, gate, body, _, width, length), fingers) in enumerate(groups.items()):
        drain, source, _ = fingers[0]
        count = len(fingers)
        means = {key: sum(float(settings[key]) for _, _, settings in fingers) / count for key in JUNCTION}
        junctions = " ".join(f"{key}={means[key]:.6g}" for key in JUNCTION)
        multiple = f" m={count} mult={count}" if count > 1 else ""
        lines.append(f"XM{number} {drain} {gate} {source} {body} {model} {junctions} w={width} l={length}{multiple}")
    return lines


def merge(text):
    header, body, footer = parse(text)
    resistors, devices, capacitors, others = split_body(body)
    chains, joints = join_chains(resistors, devices, others)
    resistor_lines, joint_ends = merged_resistors(resistors, chains)
    capacitor_lines, inside = moved_capacitors(capacitors, joints, joint_ends)
    before = sum(value for *_, value in capacitors)
    after = sum(float(line.split()[3]) for line in capacitor_lines)
    if abs(before - inside - after) > 1e-6 * before:
        raise NetlistError(f"capacitance moved from {before:g} F to {after:g} F")
    device_lines = merged_devices(devices)
    lines = (header + ["* sinks joined and fingers merged by layout/merge_extracted.py"]
             + device_lines + resistor_lines + others + capacitor_lines + footer)
    summary = (f"{len(resistors)} resistor segments into {len(resistor_lines)}, "
               f"{len(devices)} transistors into {len(device_lines)}, "
               f"{len(capacitors)} capacitors into {len(capacitor_lines)}, "
               f"{inside * 1e15:.1f} fF of {before * 1e15:.1f} fF inside the sinks")
    return "\n".join(lines) + "\n", summary


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        text, summary = merge(open(argv[1]).read())
    except (OSError, NetlistError, KeyError, ValueError, IndexError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
