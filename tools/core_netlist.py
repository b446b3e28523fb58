# ==============================================================================
# core_netlist.py  reduced RC netlist of the drawn rf_core
# ==============================================================================

import os
import re
import subprocess
import sys
from collections import defaultdict

# One thread, as the machine is shared with simulations
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np

# Usage: core_netlist.py SCHEMATIC.spice (LAYOUT.gds | MAGIC_RC.spice MAGIC_C.spice) OUT.spice
# From a GDS, Magic's extraction is written to OUT's folder first.

# Gate nets and the substrate carry capacitance only.
WIRED_NETS = re.compile(r"^(RIN_[PN]|D[PN][0-5]|M_[PN]|VG_[IQ][PN]_[AB])$")

MAGICRC = "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

MAGIC_SCRIPT = """\
crashbackups stop
drc off
gds read rf_core_flat.gds
load rf_core
select top cell
port makeall
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o magic_c.spice
extract all
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o magic_rc.spice
quit -noprompt
"""


def fail(message):
    sys.exit(f"core_netlist: {message}")


# ------------------------------------------------------------------------------
# Reading netlists
# ------------------------------------------------------------------------------

def spice_lines(path):
    """Logical lines of a SPICE file, continuations joined."""
    if not os.path.isfile(path):
        fail(f"no file {path}")
    lines = []
    with open(path) as handle:
        for raw in handle:
            raw = raw.split("$")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
    return lines


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        fail(f"unreadable value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def parameters(words):
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def read_schematic(path):
    ports, devices = None, []
    for line in spice_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "xX" and ports is not None:
            model = next((w for w in words if w in ("sg13_lv_nmos", "rppd")), None)
            if model is None:
                fail(f"unknown device in {path}: {line}")
            nets = words[1:words.index(model)]
            devices.append({"name": words[0], "model": model, "nets": nets,
                            "line": line, "params": parameters(words)})
    if not ports or not devices:
        fail(f"no subcircuit with devices in {path}")
    return ports, devices


def net_of(node):
    """Magic's net of a node: NET.t3 and NET.n7 lie on NET."""
    return re.sub(r"\.[tn]\d+$", "", node)


def read_magic_rc(path):
    ports, devices, resistors = None, [], []
    for line in spice_lines(path):
        words = line.split()
        head = words[0][0].upper()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif head == "X":
            model = "rppd" if "rppd" in words else "sg13_lv_nmos" if "sg13_lv_nmos" in words else None
            if model is None:
                fail(f"unknown device in {path}: {line}")
            nets = words[1:words.index(model)]
            devices.append({"model": model, "nodes": nets, "params": parameters(words)})
        elif head == "R":
            resistors.append((words[1], words[2], value(words[3])))
    if ports is None or not devices or not resistors:
        fail(f"{path} holds no resistance extraction")
    return ports, devices, resistors


def read_magic_c(path):
    caps = defaultdict(float)
    for line in spice_lines(path):
        words = line.split()
        if words[0][0].upper() == "C":
            a, b = sorted(words[1:3])
            caps[(a, b)] += value(words[3])
    if not caps:
        fail(f"{path} holds no capacitance")
    return caps


# ------------------------------------------------------------------------------
# Magic's extraction
# ------------------------------------------------------------------------------

def run_magic(layout_path, folder):
    import klayout.db as db
    os.makedirs(folder, exist_ok=True)
    layout = db.Layout()
    layout.read(layout_path)
    top = layout.top_cell()

    # Labels inside the device cells would become ports of their own.
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(layer).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(layer).erase(shape)
    top.flatten(True)
    top.name = "rf_core"
    layout.write(os.path.join(folder, "rf_core_flat.gds"))
    with open(os.path.join(folder, "extract.tcl"), "w") as handle:
        handle.write(MAGIC_SCRIPT)
    rcfile = os.path.expandvars(MAGICRC)
    with open(os.path.join(folder, "magic.log"), "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "extract.tcl"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    for name in ("magic_rc.spice", "magic_c.spice"):
        if result.returncode != 0 or not os.path.isfile(os.path.join(folder, name)):
            fail(f"Magic wrote no {name}; see {folder}/magic.log")
    return os.path.join(folder, "magic_rc.spice"), os.path.join(folder, "magic_c.spice")


# ------------------------------------------------------------------------------
# Nets of the schematic found in the layout
# ------------------------------------------------------------------------------

def channel(device):
    """Drain, gate, source, body of a MOS; both ends and body of a resistor."""
    return device["nets"] if "nets" in device else [net_of(n) for n in device["nodes"]]


def orders(model, nets):
    """The terminal orders under which a device is the same device."""
    if model == "rppd":
        return [nets, [nets[1], nets[0]] + nets[2:]]
    return [nets, [nets[2], nets[1], nets[0]] + nets[3:]]


def map_nets(schematic_ports, schematic_devices, magic_ports, magic_devices):
    """Magic net of each schematic net, from the ports inward, where only one fits."""
    missing = set(schematic_ports) - set(magic_ports)
    if missing:
        fail(f"ports missing in the layout: {' '.join(sorted(missing))}")
    net_map = {port: port for port in schematic_ports}
    grown = True
    while grown:
        grown = False
        for device in schematic_devices:
            nets = device["nets"]
            if all(net in net_map for net in nets):
                continue
            fits = set()
            for magic in magic_devices:
                if magic["model"] != device["model"]:
                    continue
                for order in orders(magic["model"], channel(magic)):
                    if all(net not in net_map or net_map[net] == m for net, m in zip(nets, order)):
                        fits.add(tuple(m for net, m in zip(nets, order) if net not in net_map))
            if len(fits) == 1:
                for net, m in zip([n for n in nets if n not in net_map], fits.pop()):
                    net_map[net] = m
                grown = True
    unmapped = {n for d in schematic_devices for n in d["nets"]} - set(net_map)
    if unmapped:
        fail(f"nets not found in the layout: {' '.join(sorted(unmapped))}")
    return net_map


def assign_devices(schematic_devices, magic_devices, net_map):
    """Fingers of each MOS and the unit of each resistor, by nets."""
    members = defaultdict(list)
    for magic in magic_devices:
        nets = channel(magic)
        if magic["model"] == "rppd" and nets[0] == nets[1]:
            continue
        for device in schematic_devices:
            if device["model"] != magic["model"]:
                continue
            wanted = [net_map[n] for n in device["nets"]]
            if nets == wanted:
                flipped = False
            elif nets == [wanted[2], wanted[1], wanted[0]] + wanted[3:] and magic["model"] != "rppd":
                flipped = True
            elif magic["model"] == "rppd" and nets[:2] == wanted[1::-1]:
                flipped = True
            else:
                continue
            if magic["model"] == "rppd" and len(members[device["name"]]) >= 1:
                continue
            members[device["name"]].append((magic, flipped))
            break
        else:
            fail(f"layout device matches no schematic device: {magic['model']} {' '.join(nets)}")
    for device in schematic_devices:
        fingers = members[device["name"]]
        if device["model"] == "rppd":
            if len(fingers) != 1:
                fail(f"{device['name']}: {len(fingers)} units in the layout")
            continue
        width = sum(value(m["params"]["w"]) for m, _ in fingers)
        if abs(width - value(device["params"]["w"])) > 1e-9 or len(fingers) != int(device["params"]["ng"]):
            fail(f"{device['name']}: {len(fingers)} fingers of {width * 1e6:.2f} um in the layout")
    return members


# ------------------------------------------------------------------------------
# Reduction of one net
# ------------------------------------------------------------------------------

def branches(net, ports, schematic_devices, members):
    """Kept node and terminal nodes (one per finger or unit) of each branch."""
    groups = defaultdict(list)
    if net in ports:
        groups[net].append(net)
    for device in schematic_devices:
        ends = (0, 1) if device["model"] == "rppd" else (0, 2)
        for position in ends:
            if device["nets"][position] != net:
                continue
            if device["model"] == "rppd":
                other = device["nets"][1 - position]
                key = f"{net}_{other}" if net in ports else net
            else:
                key = f"{net}_{device['name'][1:]}"
            for magic, flipped in members[device["name"]]:
                index = sum(ends) - position if flipped else position
                groups[key].append(magic["nodes"][index])
    return groups


def reduce_net(net, groups, resistors):
    """Legs of the star, and the effective resistance of each pair of branches."""

    # The current of a branch is taken as split equally over its fingers or
    # units, which holds while each finger or unit is far above the wiring.
    # The legs of the star fit the effective resistance between every two
    # branches; the worst misfit is printed.
    nodes = sorted({n for a, b, _ in resistors for n in (a, b)} | {n for g in groups.values() for n in g})
    index = {n: i for i, n in enumerate(nodes)}
    size = len(nodes)
    conductance = np.zeros((size, size))
    for a, b, ohm in resistors:
        g = 1.0 / max(ohm, 1e-6)
        i, j = index[a], index[b]
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g

    # One node grounded; the net must hang together.
    impedance = np.zeros((size, size))
    if size > 1:
        reduced = conductance[1:, 1:]
        if np.linalg.matrix_rank(reduced) < size - 1:
            fail(f"net {net}: wiring falls apart into pieces")
        impedance[1:, 1:] = np.linalg.inv(reduced)

    names = sorted(groups)
    spread = np.zeros((len(names), size))
    for k, name in enumerate(names):
        for node in groups[name]:
            spread[k, index[node]] += 1.0 / len(groups[name])

    def effective(a, b):
        d = a - b
        return float(d @ impedance @ d)

    pair = {(g, h): effective(spread[g], spread[h])
            for g in range(len(names)) for h in range(g + 1, len(names))}

    # Legs of the star, least squares over every pair of branches
    if len(names) == 1:
        legs = {}
    elif len(names) == 2:
        legs = {(names[0], names[1]): pair[(0, 1)]}
    else:
        rows, right = [], []
        for (g, h), ohm in pair.items():
            row = np.zeros(len(names))
            row[g] = row[h] = 1.0
            rows.append(row)
            right.append(ohm)
        fit = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)[0]
        legs = {name: max(ohm, 1e-3) for name, ohm in zip(names, fit)}

    return legs, pair, names


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def main(arguments):
    if len(arguments) == 3:
        schematic_path, layout_path, out_path = arguments
        rc_path, c_path = run_magic(layout_path, os.path.join(os.path.dirname(out_path) or ".", "rf_core_extraction"))
    elif len(arguments) == 4:
        schematic_path, rc_path, c_path, out_path = arguments
    else:
        fail("usage: core_netlist.py SCHEMATIC.spice (LAYOUT.gds | MAGIC_RC.spice MAGIC_C.spice) OUT.spice")

    ports, devices = read_schematic(schematic_path)
    magic_ports, magic_devices, magic_resistors = read_magic_rc(rc_path)
    magic_caps = read_magic_c(c_path)
    net_map = map_nets(ports, devices, magic_ports, magic_devices)
    members = assign_devices(devices, magic_devices, net_map)
    magic_net = {m: n for n, m in net_map.items()}

    # Wire resistors of each net, by Magic's net
    by_net = defaultdict(list)
    for a, b, ohm in magic_resistors:
        if net_of(a) != net_of(b):
            fail(f"resistor between two nets: {a} {b}")
        by_net[net_of(a)].append((a, b, ohm))

    # Branches of the wired nets
    kept, wires, report = {}, [], []
    for net in sorted(set(net_map)):
        if not WIRED_NETS.match(net):
            continue
        groups = branches(net, ports, devices, members)
        legs, pair, names = reduce_net(net, groups, by_net[net_map[net]])
        kept[net] = groups
        if len(names) == 2:
            (a, b), ohm = next(iter(legs.items()))
            wires.append((a, b, ohm))
            report.append((net, a, b, ohm))
        elif len(names) > 2:
            centre = net if net not in groups else f"{net}_hub"
            for name in names:
                wires.append((centre, name, legs[name]))
                report.append((net, centre, name, legs[name]))
            worst = max(abs(legs[names[g]] + legs[names[h]] - ohm) for (g, h), ohm in pair.items())
            report.append((net, "fit", "worst pair error", worst))

    # Capacitance on the node named after each net: the port, the hub of the
    # star or the units' end of a bit. Spread over the branches, it set
    # femtosecond time constants on every leg, and the trapezoidal rule's
    # undamped ringing on them moved rf_core_dc's wiring by 0.14 ohm at slow.
    capacitors = defaultdict(float)
    dropped = 0.0
    for (a, b), farad in magic_caps.items():
        net_a, net_b = magic_net.get(a.rstrip("#")), magic_net.get(b.rstrip("#"))
        if net_a is None or net_b is None:
            dropped += farad
        elif net_a != net_b:
            capacitors[tuple(sorted((net_a, net_b)))] += farad
    capacitors = {pair: farad for pair, farad in capacitors.items() if farad >= 1e-19}
    magic_total = sum(magic_caps.values())
    kept_total = sum(capacitors.values())

    # Device lines with the kept nodes
    lines = []
    for device in devices:
        words = device["line"].split()
        ends = (0, 1) if device["model"] == "rppd" else (0, 2)
        for position in ends:
            net = device["nets"][position]
            if net not in kept:
                continue
            if device["model"] == "rppd":
                other = device["nets"][1 - position]
                words[1 + position] = f"{net}_{other}" if net in ports else net
            else:
                words[1 + position] = f"{net}_{device['name'][1:]}"
        lines.append(" ".join(words))

    # Smallest time constant of a kept node and its wires
    node_farad = defaultdict(float)
    for (a, b), farad in capacitors.items():
        node_farad[a] += farad
        node_farad[b] += farad
    node_siemens = defaultdict(float)
    for a, b, ohm in wires:
        node_siemens[a] += 1.0 / ohm
        node_siemens[b] += 1.0 / ohm
    taus = sorted((node_farad[n] / s, n) for n, s in node_siemens.items() if node_farad[n] > 0)

    with open(out_path, "w") as out:
        out.write("* rf_core, reduced from Magic's RC extraction of the drawn core\n")
        out.write("* Generated by tools/core_netlist.py; do not edit.\n")
        out.write(f"* Capacitance {kept_total * 1e15:.1f} fF of Magic's {magic_total * 1e15:.1f} fF"
                  f" ({dropped * 1e15:.1f} fF on pieces outside the schematic's nets left out)\n")
        out.write(f".subckt rf_core {' '.join(ports)}\n")
        out.write("\n".join(lines) + "\n")
        for k, (a, b, ohm) in enumerate(wires):
            out.write(f"Rw{k} {a} {b} {ohm:.4g}\n")
        for k, ((a, b), farad) in enumerate(sorted(capacitors.items())):
            out.write(f"Cw{k} {a} {b} {farad:.4g}\n")
        out.write(".ends rf_core\n")

    for net, a, b, ohm in report:
        print(f"{net:8s} {a:14s} {b:16s} {ohm:9.4f} ohm")
    print(f"core_netlist: {len(devices)} devices, {len(wires)} wire resistors,"
          f" {len(capacitors)} capacitors of {kept_total * 1e15:.1f} fF"
          f" (Magic {magic_total * 1e15:.1f} fF), node time constants {taus[0][0] * 1e15:.2g} fs"
          f" at {taus[0][1]} to {taus[-1][0] * 1e15:.3g} fs at {taus[-1][1]}")


if __name__ == "__main__":
    main(sys.argv[1:])
