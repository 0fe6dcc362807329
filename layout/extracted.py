"""Magic's extracted netlist of a drawn cell, made ready for the receiver's testbenches.

Magic writes one MOS instance per drawn finger and unit. Instances on the same four nets
with the same model and size are one device in parallel, so they become one instance
with m = count; the junction areas and perimeters that Magic gave each of them are
summed and divided by m, so that m times the written values is their total. An instance
whose four terminals are one net (a shorted dummy) carries no current and no charge and
is left out. Every capacitance stays as extracted, and each MOS gets pre_layout=0, the kit's
setting for a device taken from a layout, which signoff also gives the devices of its own
extraction. A net that only capacitors touch (poly under a resistor's body, between its
contacts) has no DC path, so it gets 1e15 ohm to ground, as signoff gives such nets in its
own extraction; without it the operating point meets a singular matrix. The subcircuit gets the cell's name and
the schematic's ports in the schematic's order, and net names lose the dots and slashes
that Magic takes from instance names.

usage: extracted.py MAGIC_NETLIST SCHEMATIC OUTPUT
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


FLOAT_OHM = 1e15


class NetlistError(Exception):
    pass


def floating_nets(body, ports):
    """Nets that only capacitors touch, in their first order, ports left out."""
    capacitor_nets, other_nets = [], set()
    for entry in body:
        if isinstance(entry, tuple):
            other_nets.update(entry[:4])
            continue
        fields = entry.split()
        nets = [field for field in fields[1:] if "=" not in field]
        if fields[0][0].upper() == "C":
            capacitor_nets.extend(nets[:2])
        else:
            other_nets.update(nets[:-1])
    floating = []
    for net in capacitor_nets:
        if net not in other_nets and net not in ports and net != "0" and net not in floating:
            floating.append(net)
    return floating


def number(text):
    """A SPICE number with an optional scale letter (1.36p, 8.68u, 0.26m)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def net_name(name):
    return re.sub(r"[./]", "_", name)


def check_names(lines):
    """Fail if two of Magic's net names would become one after net_name."""
    seen = {}
    for line in lines:
        fields = line.split("$")[0].split()
        if not fields or fields[0][0].upper() not in "CX":
            continue
        for field in fields[1:]:
            if "=" in field:
                break
            new = net_name(field)
            if seen.setdefault(new, field) != field:
                raise NetlistError(f"nets {seen[new]} and {field} would both be named {new}")


def subckt_ports(lines, where):
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise NetlistError(f"{where}: {len(heads)} subcircuits, one expected")
    return heads[0][1], heads[0][2:]


def parse_mos(fields):
    """Nets, model, size and junction geometry of one extracted MOS instance line."""
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        raise NetlistError(f"MOS instance without four nets: {' '.join(fields)}")
    size, junction, count = {}, {key: 0.0 for key in JUNCTION}, 1
    for field in fields[6:]:
        match = re.fullmatch(r"(\w+)=(\S+)", field)
        if not match:
            raise NetlistError(f"unreadable parameter {field!r} in: {' '.join(fields)}")
        key, value = match.group(1).lower(), match.group(2)
        if key in JUNCTION:
            junction[key] = number(value)
        elif key == "m":
            count = int(number(value))
            if count < 1 or count != number(value):
                raise NetlistError(f"multiplier is not a whole number above 0 in: {' '.join(fields)}")
        else:
            size[key] = value
    if "w" not in size or "l" not in size:
        raise NetlistError(f"MOS instance without w and l: {' '.join(fields)}")
    nets = [net_name(net) for net in fields[1:5]]
    return nets, fields[5], size, junction, count


def prepare(magic_lines, schematic_lines, cell):
    _, magic_ports = subckt_ports(magic_lines, "extracted netlist")
    _, schematic_ports = subckt_ports(schematic_lines, "schematic")
    missing = [port for port in schematic_ports if port not in magic_ports]
    if missing:
        raise NetlistError(f"ports of the schematic not in the layout: {' '.join(missing)}")

    check_names(magic_lines)
    groups, body = {}, []
    for line in magic_lines:
        # Magic marks a net with no device terminal by a trailing '$ **FLOATING'
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*") or fields[0].lower().startswith((".subckt", ".ends")):
            continue
        if fields[0].upper().startswith("X") and any(model in fields for model in MOS_MODELS):
            nets, model, size, junction, count = parse_mos(fields)
            drain, gate, source, bulk = nets
            if len({drain, gate, source, bulk}) == 1:
                continue
            if source < drain:
                drain, source = source, drain
                junction = {JUNCTION[key]: value for key, value in junction.items()}
            key = (drain, gate, source, bulk, model, tuple(sorted(size.items())))
            if key not in groups:
                groups[key] = [fields[0], {name: 0.0 for name in JUNCTION}, 0]
                body.append(key)
            entry = groups[key]
            for name, value in junction.items():
                entry[1][name] += value * count
            entry[2] += count
            continue
        if fields[0][0].upper() == "C" and len(fields) == 4:
            body.append(" ".join([fields[0], net_name(fields[1]), net_name(fields[2]), fields[3]]))
            continue
        if fields[0][0].upper() == "X":
            # resistors and MIM capacitors: nets, then the model, then parameters
            body.append(" ".join([fields[0]] + [field if "=" in field else net_name(field) for field in fields[1:]]))
            continue
        raise NetlistError(f"unexpected line in the extracted netlist: {line.strip()}")

    out = [f"* {cell}, extracted by Magic (layout/extract.tcl), parallel devices merged by layout/extracted.py\n",
           f".subckt {cell} {' '.join(schematic_ports)}\n"]
    for index, net in enumerate(floating_nets(body, schematic_ports)):
        out.append(f"Rfloat{index} {net} 0 {FLOAT_OHM:g}\n")
    for entry in body:
        if isinstance(entry, str):
            out.append(entry + "\n")
            continue
        drain, gate, source, bulk, model, size = entry
        name, junction, count = groups[entry]
        geometry = " ".join(f"{key}={junction[key] / count:.6g}" for key in ("ad", "pd", "as", "ps"))
        sizes = " ".join(f"{key}={value}" for key, value in size)
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} {geometry} {sizes} pre_layout=0 m={count}\n")
    out.append(f".ends {cell}\n")
    return out


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    magic_path, schematic_path, output_path = arguments
    try:
        with open(magic_path) as netlist:
            magic_lines = netlist.readlines()
        with open(schematic_path) as netlist:
            schematic_lines = netlist.readlines()
        cell, _ = subckt_ports(schematic_lines, "schematic")
        prepared = prepare(magic_lines, schematic_lines, cell)
    except (OSError, NetlistError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    with open(output_path, "w") as netlist:
        netlist.writelines(prepared)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
