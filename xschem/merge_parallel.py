"""Merge MOS instances that share every net and size into one instance with m = count.

The schematics draw matched units as separate instances, which the layout keeps.
ngspice evaluates each instance on its own, so a netlist of repeated units costs one
model evaluation per unit. The kit scales its mismatch sigma by 1/sqrt(m W L), so one
instance of m units has the statistics of their parallel sum.
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(Exception):
    pass


def parse_device(line):
    """Name, nets, model and parameters of a kit MOS instance line, or None for other lines."""
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X"):
        return None
    models = [index for index, field in enumerate(fields) if field in MOS_MODELS]
    if not models:
        return None
    position = models[0]
    if position != 5:
        raise NetlistError(f"MOS instance without four nets: {line.strip()}")
    parameters = {}
    for field in fields[position + 1:]:
        match = re.fullmatch(r"(\w+)=(\S+)", field)
        if not match:
            raise NetlistError(f"unreadable parameter {field!r} in: {line.strip()}")
        parameters[match.group(1)] = match.group(2)
    try:
        multiplier = int(parameters.pop("m", "1"))
    except ValueError as error:
        raise NetlistError(f"multiplier is not a whole number in: {line.strip()}") from error
    if multiplier < 1:
        raise NetlistError(f"multiplier below 1 in: {line.strip()}")
    return fields[0], tuple(fields[1:5]), fields[position], parameters, multiplier


def merge(lines):
    """Netlist lines with parallel identical MOS instances merged, in their first order."""
    groups = {}
    order = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            order.append(line)
            continue
        name, nets, model, parameters, multiplier = device
        key = (nets, model, tuple(sorted(parameters.items())))
        if key in groups:
            groups[key][2] += multiplier
            continue
        groups[key] = [name, list(parameters.items()), multiplier]
        order.append(key)

    merged = []
    for entry in order:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        nets, model, _ = entry
        name, parameters, multiplier = groups[entry]
        values = " ".join(f"{key}={value}" for key, value in parameters)
        merged.append(f"{name} {' '.join(nets)} {model} {values} m={multiplier}\n")
    return merged


def main(arguments):
    if len(arguments) != 1:
        print("usage: merge_parallel.py NETLIST", file=sys.stderr)
        return 2
    path = arguments[0]
    try:
        with open(path) as netlist:
            lines = netlist.readlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    with open(path, "w") as netlist:
        netlist.writelines(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
