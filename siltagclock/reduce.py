"""Reduce an extracted netlist for simulation: parallel MOS fingers merged, dummies dropped,
coupling capacitors grounded.

Magic writes every finger of a multi-finger device as a device of its own, and every dummy unit
too. The core then holds several times the devices of its schematic, and the transient benches,
whose time is device evaluation, slow down by the same factor. Fingers that share all four nets,
model and length are merged into one device of the summed width, with ng counting the fingers
and the junction areas and perimeters summed on each net. Devices whose terminals all sit on one
net carry no current and are dropped.

A capacitor between two nets other than ground becomes one of the same value from each net to
ground. With the coupling capacitors in place, trapezoidal runs stopped at random with a time
step too small, after the nodes of the kit buffers that drive the core rang from step to step.
Grounding them passed the failing decks that were tried, though not every later run.

The capacitors to ground of each net are then summed into one, since ngspice loads each
capacitor at every iteration and Magic writes several thousand. Nets that no device, port or
resistor between signal nets touches (metal left apart, such as the heads of dropped dummies,
held by Magic's 1e15 ohm resistor to ground) are dropped with their capacitors and resistors,
because nothing else can see their charge. Every other line is kept.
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
    """Every capacitor as capacitance to ground, summed per net and written once at the end of its
    subcircuit; a capacitor between two nets counts on both. Nets that nothing but capacitors and
    resistors to ground touches are dropped with them."""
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

    sums, dropped = {}, set()
    for index, words, nets in elements:
        if words[0][:1] in "Cc":
            ground = next((net for net in nets if is_ground(net)), "VSS")
            for net in dict.fromkeys(nets) if nets[0] != nets[1] else ():
                if net in touched and not is_ground(net):
                    sums[net, ground] = sums.get((net, ground), 0.0) + number(words[3])
            dropped.add(index)
        elif words[0][:1] in "Rr" and not any(net in touched and not is_ground(net) for net in nets):
            dropped.add(index)

    capacitors = [f"Cg{index} {net} {ground} {value:.6g}" for index, ((net, ground), value) in enumerate(sums.items())]
    kept = [line for index, line in enumerate(lines) if index not in dropped]
    if kept and is_end(kept[-1]):
        return kept[:-1] + capacitors + kept[-1:]
    return kept + capacitors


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
    if len(argv) != 2:
        print("usage: python3 -m siltagclock.reduce EXTRACTED REDUCED", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        lines, (merged, dropped) = reduce(source.read_text().splitlines())
    except (OSError, ReduceError, KeyError, ValueError) as error:
        print(f"reduce: {source}: {error}", file=sys.stderr)
        return 1
    target.write_text("\n".join(lines) + "\n")
    print(f"{target}: {merged} fingers merged, {dropped} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
