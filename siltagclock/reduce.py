"""Reduce an extracted netlist for simulation: parallel MOS fingers merged, dummies dropped,
capacitors summed per pair of nets.

Magic writes every finger of a multi-finger device as a device of its own, and every dummy unit
too. The core then holds several times the devices of its schematic, and the transient benches,
whose time is device evaluation, slow down by the same factor. Fingers that share all four nets,
model and length are merged into one device of the summed width, with ng counting the fingers
and the junction areas and perimeters summed on each net. Devices whose terminals all sit on one
net carry no current and are dropped.

Magic makes the body of every rsil and rppd resistor a node of its own, which the netlist writes
with its capacitors and a 1e15 ohm resistor to ground but joins to no device. Given Magic's
.ext file and its own netlist, each body's coupling to other nets is split between the two ends
of its resistor, half to each, as in a pi model of the line. Its capacitance to the substrate is
dropped, because the kit's r3_cmc model of rsil and rppd carries that capacitance to its bulk
terminal (VSS) already.

Capacitors are then summed per pair of nets and written once at the end of their subcircuit,
since ngspice loads each capacitor at every iteration and Magic writes several thousand. A
coupling capacitor stays between its two nets, so a mirror gate's capacitance to VDD still moves
with VDD. Nets that no device, port or resistor between signal nets touches are dropped with
their resistors, and their capacitance to a live net is taken to ground on that net. Every other
line is kept.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:n|p)mos)\s+(.*)$", re.I)
RESISTOR = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(rppd|rsil|rhigh)\s+(.*)$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ReduceError(Exception):
    """The netlist holds a line that this reduction cannot read."""


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not found:
        raise ReduceError(f"not a number: {text}")
    return float(found.group(1)) * SCALE[found.group(2)]


def parameters(text):
    pairs = [item.split("=", 1) for item in text.split()]
    if any(len(pair) != 2 for pair in pairs):
        raise ReduceError(f"not a list of name=value: {text}")
    return dict(pairs)


GROUND = {"0", "vss", "gnd"}


def reduce(lines):
    """The reduced lines, and a count of (merged fingers, dropped dummies)."""
    kept, merged, groups, dropped = [], 0, {}, 0
    for line in lines:
        if line.lstrip().startswith("+"):
            raise ReduceError("continuation lines are not read")
        mos = MOS.match(line)
        resistor = RESISTOR.match(line)
        if resistor and resistor.group(2) == resistor.group(3):
            dropped += 1
            continue
        if not mos:
            kept.append(line)
            continue
        name, drain, gate, source, body, model, rest = mos.groups()
        values = parameters(rest)
        if drain == gate == source:
            dropped += 1
            continue
        key = (model.lower(), frozenset((drain, source)), gate, body, values.get("l"), values.get("pre_layout"))
        if key in groups:
            group = groups[key]
            merged += 1
        else:
            group = groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "body": body,
                                   "model": model, "values": values, "w": 0.0, "ng": 0, "area": {}, "perimeter": {}}
            kept.append(group)
        group["w"] += number(values["w"])
        group["ng"] += int(values.get("ng", "1"))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + number(values.get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(values.get(perimeter, "0"))
    text = [item if isinstance(item, str) else device_line(item) for item in kept]
    return lumped(text), (merged, dropped)


def is_ground(net):
    return net.lower() in GROUND


def terminals(words):
    """The nets of an element line: two for R, C, V and I, those before the model for X."""
    if words[0][:1] in "RrCcVvIi":
        return words[1:3]
    if words[0][:1] in "Xx":
        nets = [word for word in words[1:] if "=" not in word]
        return nets[:-1]
    raise ReduceError(f"element not read: {words[0]}")


def is_end(line):
    words = line.split()
    return bool(words) and words[0].lower() == ".ends"


def lumped(lines):
    """Every capacitor summed per pair of nets and written once at the end of its subcircuit.
    Nets that nothing but capacitors and resistors to ground touches are dropped with them."""
    blocks, block = [], []
    for line in lines:
        block.append(line)
        if is_end(line):
            blocks.append(block)
            block = []
    if block:
        blocks.append(block)
    return [line for block in blocks for line in lumped_block(block)]


def lumped_block(lines):
    touched, elements = set(), []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][:1] in "*.":
            if words and words[0].lower() == ".subckt":
                touched.update(words[2:])
            continue
        nets = terminals(words)
        elements.append((index, words, nets))
        if words[0][:1] in "Cc":
            if len(words) != 4:
                raise ReduceError(f"a capacitor with parameters is not read: {line}")
        elif not (words[0][:1] in "Rr" and any(is_ground(net) for net in nets)):
            touched.update(nets)

    def live(net):
        return net in touched and not is_ground(net)

    sums, dropped = {}, set()
    for index, words, nets in elements:
        if words[0][:1] in "Cc":
            dropped.add(index)
            ends = [net for net in nets if live(net)]
            if len(ends) == 1:
                ends.append(next((net for net in nets if is_ground(net)), "VSS"))
            if len(ends) == 2 and ends[0] != ends[1]:
                pair = frozenset(ends)
                if pair not in sums:
                    sums[pair] = [tuple(ends), 0.0]
                sums[pair][1] += number(words[3])
        elif words[0][:1] in "Rr" and not any(live(net) for net in nets):
            dropped.add(index)

    capacitors = [f"Cw{index} {first} {second} {value:.6g}"
                  for index, ((first, second), value) in enumerate(sums.values())]
    kept = [line for index, line in enumerate(lines) if index not in dropped]
    if kept and is_end(kept[-1]):
        return kept[:-1] + capacitors + kept[-1:]
    return kept + capacitors


# RESISTOR BODIES

EXT_RESISTOR = re.compile(r'^device\s+rsubckt\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s.*?"[^"]*"\s+"([^"]+)"\s+0\s+0\s+'
                          r'"([^"]+)"\s+\S+\s+\S+\s+"([^"]+)"\s+\S+\s+\S+\s*$')


def magic_scale(ext_lines):
    """Microns per .ext unit, from its `scale rscale cscale lscale` line (lscale in centimicrons)."""
    for line in ext_lines:
        words = line.split()
        if words and words[0] == "scale":
            return float(words[3]) / 100
    raise ReduceError("the .ext file has no scale line")


def body_name(x, y, scale):
    """The netlist's name of a node that Magic calls a_X_Y#."""
    return "net_" + "_".join(f"{value * scale:.6g}".replace(".", "_") for value in (x, y))


def resistor_bodies(ext_lines, magic_lines, lines):
    """{body net: (end, end)} in the names of `lines`, the netlist written from Magic's own
    `magic_lines`, whose devices carry the same X names."""
    renamed = {}
    ours = {words[0]: words for words in map(str.split, lines) if words and words[0][:1] in "Xx"}
    for words in map(str.split, magic_lines):
        if not words or words[0][:1] not in "Xx":
            continue
        if words[0] not in ours:
            raise ReduceError(f"{words[0]} of Magic's netlist is missing")
        for magic, own in zip(terminals(words), terminals(ours[words[0]])):
            if renamed.setdefault(magic, own) != own:
                raise ReduceError(f"Magic's net {magic} stands for both {renamed[magic]} and {own}")
    scale = magic_scale(ext_lines)
    bodies = {}
    for line in ext_lines:
        if not line.startswith("device rsubckt"):
            continue
        found = EXT_RESISTOR.match(line.strip())
        if not found:
            raise ReduceError(f"resistor not read: {line.strip()}")
        _, x, y, body, first, second = found.groups()
        if body != f"a_{x}_{y}#":
            raise ReduceError(f"resistor at {x} {y} has body {body}")
        ends = []
        for end in (first, second):
            if end not in renamed:
                raise ReduceError(f"resistor end {end} is on no device of Magic's netlist")
            ends.append(renamed[end])
        bodies[body_name(int(x), int(y), scale)] = tuple(ends)
    return bodies


def spread_bodies(lines, bodies):
    """Every coupling capacitor on a resistor body moved to the ends of its resistor. A body's
    capacitance to ground is dropped, because the kit's resistor model carries it to its bulk
    terminal already. The bodies' 1e15 ohm resistors to ground are left for the reduction, which
    drops them with every net that nothing else touches."""
    spread, seen = [], False
    for line in lines:
        words = line.split()
        if not words or words[0][:1] not in "Cc" or not any(net in bodies for net in words[1:3]):
            spread.append(line)
            continue
        seen = True
        if len(words) != 4:
            raise ReduceError(f"a capacitor with parameters is not read: {line}")
        if any(is_ground(net) for net in words[1:3]):
            continue
        sides = [bodies.get(net, (net,)) for net in words[1:3]]
        share = number(words[3]) / (len(sides[0]) * len(sides[1]))
        for index, (first, second) in enumerate((a, b) for a in sides[0] for b in sides[1]):
            spread.append(f"{words[0]}b{index} {first} {second} {share:.6g}")
    if bodies and not seen:
        raise ReduceError("no resistor body of Magic's .ext file is named in the netlist")
    return spread


def device_line(group):
    values = dict(group["values"])
    drain, source = group["drain"], group["source"]
    values.update(w=f"{group['w'] * 1e6:.6g}u", ng=str(group["ng"]),
                  ad=f"{group['area'][drain] * 1e12:.6g}p", pd=f"{group['perimeter'][drain] * 1e6:.6g}u")
    if source != drain:
        values.update({"as": f"{group['area'][source] * 1e12:.6g}p", "ps": f"{group['perimeter'][source] * 1e6:.6g}u"})
    listed = " ".join(f"{key}={value}" for key, value in values.items())
    return f"{group['name']} {drain} {group['gate']} {source} {group['body']} {group['model']} {listed}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 4):
        print("usage: python3 -m siltagclock.reduce EXTRACTED REDUCED [MAGIC.ext MAGIC.spice]", file=sys.stderr)
        return 2
    source, target = map(Path, argv[:2])
    try:
        lines = source.read_text().splitlines()
        if len(argv) == 4:
            ext, magic = (Path(name).read_text().splitlines() for name in argv[2:])
            lines = spread_bodies(lines, resistor_bodies(ext, magic, lines))
        lines, (merged, dropped) = reduce(lines)
    except (OSError, ReduceError, KeyError, ValueError) as error:
        print(f"reduce: {source}: {error}", file=sys.stderr)
        return 1
    target.write_text("\n".join(lines) + "\n")
    print(f"{target}: {merged} fingers merged, {dropped} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
