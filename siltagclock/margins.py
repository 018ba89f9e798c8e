"""Saturation margins of the reference: V_DS - V_dsat of each device of its branches, cascodes, bias and outputs.

The core runs with its rail and restorer from ideal TRIM and EN levels at each code and supply of
CASES. Each transient runs to STOP, where the reference and the rail have settled, and the margin of a
device is its |V_DS| there less the kit model's own saturation voltage (PSP's vdss) at that point.
Devices of the drawn core are found in signoff's netlist by their model, gate and channel nets, because
signoff renumbers them.
"""

import os
import re
import sys
from pathlib import Path

from . import command, measure, post, trimsearch

ROOT = Path(__file__).resolve().parents[1]

CODES = (0, 128, 255)
SUPPLIES = (2.1, 2.5)
# The reference settles in about 4 us after EN rises at 2 us (refstart, startup); STOP leaves 4 us more
STOP = 10e-6
EN_RISE = 2e-6
RUN_TIMEOUT = 900

# Devices judged, by their names in cells/ref.spice: the pair, the mirror, the cascodes, the
# cascode bias and the outputs. The enable latch, the power-down hold and the start-up switches
# are off while the reference runs and have no saturation to keep.
DEVICES = ("XMN1", "XMN2", "XMP1", "XMP2", "XMNC", "XMPC", "XMPR", "XMPCR", "XMNA", "XMPAD", "XMPA",
           "XMPN", "XMNS1", "XMNS2", "XMNP", "XMPB", "XMPD")
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


class Device:
    def __init__(self, name, drain, gate, source, model):
        self.name, self.drain, self.gate, self.source, self.model = name, drain, gate, source, model

    def key(self):
        """Model, gate and the unordered channel nets: an extractor may swap drain and source."""
        return self.model, self.gate.lower(), frozenset((self.drain.lower(), self.source.lower()))


def logical_lines(text):
    """SPICE lines with their '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """(ports, body lines) of one .subckt in a netlist text; raises if it is missing."""
    body, ports, inside = [], None, False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    raise measure.MeasureError(f"no subcircuit {name} in the netlist")


def devices(body):
    """MOS devices of a subcircuit body: {instance name: Device}."""
    found = {}
    for words in body:
        if words[0][0].lower() == "x" and len(words) > 5 and words[5].lower() in MOS:
            found[words[0]] = Device(words[0], words[1], words[2], words[3], words[5].lower())
    return found


def is_schematic(netlist_text):
    return re.search(r"^\s*\.subckt\s+ref\s", netlist_text, re.I | re.M) is not None


def schematic_devices(netlist_text):
    """DEVICES of the reference's schematic with their nets named as in the core: internal nets as xref_NET, ports by the core's net.

    A schematic netlist holds its own reference; the drawn core is matched against cells/ref.spice.
    """
    text = netlist_text if is_schematic(netlist_text) else (ROOT / "cells/ref.spice").read_text()
    ports, body = subcircuit(text, "ref")
    core_ports, core_body = subcircuit(text if is_schematic(netlist_text) else (ROOT / "cells/core.spice").read_text(), "core")
    instance = next((words for words in core_body if words[0].lower() == "xref"), None)
    if instance is None:
        raise measure.MeasureError("cells/core.spice has no xref instance")
    outside = dict(zip((port.lower() for port in ports), instance[1:1 + len(ports)]))
    found = devices(body)
    missing = [name for name in DEVICES if name not in found]
    if missing:
        raise measure.MeasureError(f"cells/ref.spice has no device {', '.join(missing)}")

    def net(name):
        return outside.get(name.lower(), "xref_" + name)

    return {name: Device(name, net(found[name].drain), net(found[name].gate), net(found[name].source), found[name].model)
            for name in DEVICES}


def probes(netlist_text):
    """{device name: (instance path below the osc instance x1, model)} for the netlist under test.

    In a schematic netlist the reference is its own subcircuit; in the extracted core each device is
    the one with the schematic device's model, gate and channel nets.
    """
    if is_schematic(netlist_text):
        return {name: (f"x1.xcore.xref.{name.lower()}", device.model) for name, device in schematic_devices(netlist_text).items()}
    _, body = subcircuit(netlist_text, "core")
    drawn = {}
    for device in devices(body).values():
        drawn.setdefault(device.key(), []).append(device)
    found = {}
    for name, device in schematic_devices(netlist_text).items():
        matches = drawn.get(device.key(), [])
        if len(matches) != 1:
            raise measure.MeasureError(f"{name}: {len(matches)} devices of the extracted core have its model and nets")
        found[name] = (f"x1.xcore.{matches[0].name.lower()}", device.model)
    return found


def nets_of(netlist_text):
    """{device name: (drain, source) node paths} for the voltages of each judged device."""
    schematic = is_schematic(netlist_text)
    # the core's ports are nets of the osc instance x1, named alike in cells/osc.spice
    ports, _ = subcircuit((ROOT / "cells/core.spice").read_text(), "core")

    def path(net):
        if net.lower() in ("vdd", "vss"):
            return net.lower()
        if net.lower() in (port.lower() for port in ports):
            return f"x1.{net}"
        if schematic and net.startswith("xref_"):
            return f"x1.xcore.xref.{net[5:]}"
        return f"x1.xcore.{net}"
    return {name: (path(device.drain), path(device.source)) for name, device in schematic_devices(netlist_text).items()}


def node(path):
    return "0" if path.lower() == "vss" else path.lower()


# DECK

def deck(header, netlist, vddd, cases, probe, nets):
    bits = " ".join(f"t{bit}" for bit in range(7, -1, -1))
    lines = [
        "* reference saturation margins",
        f".include {header}",
        f".include {netlist}",
        trimsearch.oscillator_subcircuit(),
        f".param vdd=2.3 vddd={vddd:g} trim=128",
        "vdd vdd 0 pwl(0 0 1u {vdd})",
        "vddd vddd 0 pwl(0 0 1u {vddd})",
        f"ven en 0 pwl(0 0 {EN_RISE:g} 0 {EN_RISE + 5e-9:g} {{vddd}})",
    ]
    lines += [f"vt{bit} t{bit} 0 {{vddd*(floor(trim/{2 ** bit})-2*floor(trim/{2 ** (bit + 1)}))}}" for bit in range(8)]
    lines.append(f"x1 vdd vddd 0 en {bits} clk osc")
    voltages = sorted({node(path) for pair in nets.values() for path in pair} - {"0"})
    lines += [".control", "save " + " ".join(f"v({name})" for name in voltages)]
    for code, vdd in cases:
        name = post.case_name(code, vdd)
        lines += [f"alterparam trim={code}", f"alterparam vdd={vdd:g}", "reset", f"echo case {name}",
                  f"tran 5n {STOP * 1e6:g}u uic", "rusage time",
                  f"wrdata {name}.txt " + " ".join(f"v({name})" for name in voltages)]
        for device, (path, model) in probe.items():
            lines += [f"let q = @n.{path}.n{model}[vdss]", f"echo vdss {name} {device} $&q"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", voltages


# FIGURES

def read_voltages(path, names):
    """Last row of a wrdata file of node voltages: {node: volts}."""
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no voltages written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or len(rows[-1]) != 2 * len(names):
        raise measure.MeasureError(f"{path}: expected {2 * len(names)} columns")
    last = rows[-1]
    try:
        if abs(float(last[0]) - STOP) > 1e-9:
            raise measure.MeasureError(f"{path}: ends at {last[0]} s, not {STOP:g} s")
        return {name: float(last[2 * k + 1]) for k, name in enumerate(names)}
    except ValueError:
        raise measure.MeasureError(f"{path}: unreadable row {' '.join(last)}") from None


def read_vdss(log, cases, probe):
    """{(case, device): vdss} from the run log's echo lines; every one must be there once."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "vdss":
            try:
                value = float(words[3])
            except ValueError:
                raise measure.MeasureError(f"unreadable saturation voltage: {line}") from None
            if (words[1], words[2]) in found:
                raise measure.MeasureError(f"saturation voltage printed twice: {line}")
            found[words[1], words[2]] = value
    wanted = {(post.case_name(code, vdd), device) for code, vdd in cases for device in probe}
    missing = sorted(wanted - set(found))
    if missing:
        raise measure.MeasureError(f"no saturation voltage for {missing[0][1]} in case {missing[0][0]}")
    return found


def margins(voltages, vdss, nets):
    """{device: V_DS - V_dsat in volts} for one case."""
    found = {}
    for device, (drain, source) in nets.items():
        value = {path: (0.0 if node(path) == "0" else voltages[node(path)]) for path in (drain, source)}
        found[device] = abs(value[drain] - value[source]) - vdss[device]
    return found


def run(folder, environ):
    corner, header, netlist = command.inputs(environ)
    text = Path(netlist).read_text()
    probe, nets = probes(text), nets_of(text)
    cases = [(code, vdd) for vdd in SUPPLIES for code in CODES]
    deck_text, voltages = deck(header, netlist, corner.vddd, cases, probe, nets)
    log = command.run_deck(folder, deck_text, RUN_TIMEOUT)
    post.check_temperatures(folder, {post.case_name(code, vdd): corner.temp for code, vdd in cases})
    vdss = read_vdss(log, cases, probe)
    worst = {}
    for code, vdd in cases:
        name = post.case_name(code, vdd)
        found = margins(read_voltages(folder / f"{name}.txt", voltages),
                        {device: vdss[name, device] for device in probe}, nets)
        for device, value in found.items():
            print(f"{name} {device} {value * 1e3:.1f} mV", file=sys.stderr)
            if device not in worst or value < worst[device][0]:
                worst[device] = (value, name)
    device = min(worst, key=lambda key: worst[key][0])
    print(f"worst: {device} in case {worst[device][1]}", file=sys.stderr)
    yield "margin_mv", worst[device][0] * 1e3
    for name in DEVICES:
        yield f"margin_{name.lower()}_mv", worst[name][0] * 1e3
    yield "analysis_s", post.analysis_seconds(folder) or 0.0


# BUDGET
# signoff sim leaves each corner's printed figures in spec/margins/CORNER/command.log.

BUDGET_MV = 100.0
CORNERS = ("tt", "ss_cold", "ff_hot")
PENDING_ROW = "cascode_margin"


def corner_margin(log_text, corner):
    found = re.findall(r"^margin_mv = (\S+)$", log_text, re.M)
    if len(found) != 1:
        raise measure.MeasureError(f"{corner}: {len(found)} margin_mv lines in the bench's output, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise measure.MeasureError(f"{corner}: unreadable margin_mv {found[0]}") from None


def pending_rows(path):
    return {line.split()[0] for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")}


def judge(folder, pending=ROOT / "signoff/pending"):
    """Worst margin over the corners against the budget; a missing budget row in signoff/pending fails."""
    worst = {}
    for corner in CORNERS:
        log = Path(folder) / "spec/margins" / corner / "command.log"
        if not log.is_file():
            raise measure.MeasureError(f"{log}: the margins bench did not run at {corner}")
        worst[corner] = corner_margin(log.read_text(errors="replace"), corner)
    corner = min(worst, key=worst.get)
    listed = PENDING_ROW in pending_rows(pending)
    met = worst[corner] >= BUDGET_MV
    print(f"margins: worst {worst[corner]:.1f} mV at {corner} against {BUDGET_MV:g} mV, "
          + ", ".join(f"{name} {value:.1f}" for name, value in worst.items()))
    if met and listed:
        raise measure.MeasureError(f"every margin meets the budget, so the row {PENDING_ROW} must leave signoff/pending")
    if not met and not listed:
        raise measure.MeasureError(f"the budget is missed and signoff/pending has no row {PENDING_ROW}")
    print(f"margins: {'met' if met else 'not met, listed in signoff/pending'}")


def main(environ=None, argv=None):
    environ = os.environ if environ is None else environ
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["judge"] and len(argv) == 2:
        try:
            judge(argv[1])
        except (measure.MeasureError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if argv:
        print("usage: python3 -m siltagclock.margins [judge FOLDER]", file=sys.stderr)
        return 2
    folder = Path(environ.get("SIGNOFF_DIR", "build/margins"))
    return command.main("margins", run, folder, environ)


if __name__ == "__main__":
    sys.exit(main())
