#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import sizes_table

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim"}
COPIER_PORTS = ["VDD", "VSS", "IIN", "IOUT", "BIAS"] + [f"C{k}" for k in range(1, 8)]
COPIER_SIZED = {"Mref": ("copy", 2), "Mix": ("copy", 2), "Mpbs": ("unit", 2)}
COPIER_SIZED.update({f"Mc{k}": ("copy", 1) for k in range(1, 8)})

# cell: ports, the form whose sizes it takes, and its sized devices with their unit count
CELLS = {
    "copier_p": (COPIER_PORTS, "copier_p", COPIER_SIZED),
    "copier_n": (COPIER_PORTS, "copier_n", COPIER_SIZED),
    "comparator": (["VDD", "VDDC", "VSS", "VSSL", "GC", "GL", "SP", "NB", "N", "T", "TB"], "copier_p",
                   {"Mc": ("copy", 1), "Ml": ("unit", "'2*k+4'")}),
    "comparator_stage": (["VDD", "VSS", "SP", "NB", "N", "T", "TB"], "copier_p", {}),
}
FOLDER8_SIZED = dict(COPIER_SIZED)
FOLDER8_SIZED.update({"Msr": ("unit", 30), "Msb": ("unit", 2), "Mbu": ("unit", 1)})
FOLDER8_SIZED.update({f"Ml{k}": (f"leg.{k}", 2 * k + 4) for k in range(1, 8)})
FOLDER8_SIZED.update({f"Mf{k}": ("unit", 4) for k in range(1, 8)})
CELLS["folder8"] = (["VDD", "VSS", "IIN", "IREF", "IOUT"] + [f"T{k}" for k in range(1, 8)], "copier_p",
                    FOLDER8_SIZED)
# cells that a netlist may hold below its top cell, and how many instances the top holds
INSTANCES = {"folder8": {"comparator_stage": 7}}
TOLERANCE = 1e-6


class CheckError(Exception):
    pass


def read_table(path):
    try:
        return sizes_table.read_table(path)
    except sizes_table.TableError as error:
        raise CheckError(str(error)) from None


def size(table, form, device, key):
    name = f"{form}.{device}.{key}"
    if name not in table:
        raise CheckError(f"sizing table has no {name}")
    try:
        return float(table[name])
    except ValueError:
        raise CheckError(f"sizing table value of {name} is not a number: {table[name]}")


def metres(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
    if not match:
        raise CheckError(f"unreadable size '{text}'")
    return float(match.group(1)) * (1e-6 if match.group(2) else 1.0)


def subckt_blocks(path):
    blocks = {}
    name = None
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if name is not None:
                raise CheckError(f"{path}: subckt {fields[1]} starts inside subckt {name}")
            name = fields[1]
            if name in blocks:
                raise CheckError(f"{path}: subckt {name} is defined twice")
            blocks[name] = ([f for f in fields[2:] if "=" not in f], [])
        elif head == ".ends":
            if name is None:
                raise CheckError(f"{path}: .ends outside a subckt")
            name = None
        elif head == ".end":
            continue
        elif name is None:
            raise CheckError(f"{path}: line outside a subckt: {line}")
        else:
            blocks[name][1].append(line)
    if name is not None:
        raise CheckError(f"{path}: subckt {name} has no .ends")
    return blocks


def read_block(path, name, ports, lines, expected, cells):
    if ports != expected:
        raise CheckError(f"{path}: subckt {name} has ports {' '.join(ports)}, expected {' '.join(expected)}")
    devices = {}
    instances = {}
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            raise CheckError(f"{path}: element that is not a kit device: {line}")
        if fields[-1] in cells:
            instances[fields[-1]] = instances.get(fields[-1], 0) + 1
            continue
        model = next((f for f in fields[1:] if f in MODELS), None)
        if model is None:
            raise CheckError(f"{path}: {fields[0]} is not a kit device: {line}")
        params = dict(f.split("=", 1) for f in fields if "=" in f)
        devices[fields[0][1:]] = (model, params)
    return devices, instances


def read_netlist(path, form, expected):
    blocks = subckt_blocks(path)
    if not blocks:
        raise CheckError(f"{path}: no .subckt line")
    if form not in blocks:
        raise CheckError(f"{path}: subckt {', '.join(blocks)}, expected {form}")
    allowed = INSTANCES.get(form, {})
    for name, (ports, lines) in blocks.items():
        if name != form and name not in allowed:
            raise CheckError(f"{path}: subckt {name}, expected {form}")
        if name != form:
            read_block(path, name, ports, lines, CELLS[name][0], {})
    ports, lines = blocks[form]
    devices, instances = read_block(path, form, ports, lines, expected, allowed)
    for name, count in allowed.items():
        if instances.get(name, 0) != count:
            raise CheckError(f"{path}: {form} holds {instances.get(name, 0)} instances of {name}, expected {count}")
        if name not in blocks:
            raise CheckError(f"{path}: {form} instantiates {name}, which the netlist does not define")
    return devices


def check(netlist, cell, table_path):
    if cell not in CELLS:
        raise CheckError(f"unknown cell {cell}, expected one of {' '.join(CELLS)}")
    ports, form, sized = CELLS[cell]
    table = read_table(table_path)
    devices = read_netlist(netlist, cell, ports)
    failures = []
    for name, (device, count) in sized.items():
        segments = int(size(table, form, device, "segments"))
        width = size(table, form, device, "w") * 1e-6
        length = size(table, form, device, "l") / segments * 1e-6
        names = [name] if segments == 1 else [f"{name}_s{k}" for k in range(1, segments + 1)]
        for part in names:
            if part not in devices:
                failures.append(f"FAIL {part}: missing, the table asks for {segments} segment(s)")
                continue
            params = devices[part][1]
            for key, expected in (("w", width), ("l", length)):
                got = metres(params.get(key, "nan"))
                if abs(got - expected) > TOLERANCE * expected:
                    failures.append(f"FAIL {part}: {key} = {got * 1e6:.6g} um, table gives {expected * 1e6:.6g} um")
            if params.get("m") != str(count) or params.get("ng", "1") != "1":
                failures.append(f"FAIL {part}: m = {params.get('m')}, ng = {params.get('ng', '1')}, "
                                f"expected {count} units of ng = 1")
        extra = [d for d in devices if re.fullmatch(rf"{name}_s\d+", d) and d not in names]
        failures += [f"FAIL {d}: segment that the table does not ask for" for d in extra]
    return failures, len(devices)


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: netlist_check.py NETLIST CELL [SIZES]", file=sys.stderr)
        return 2
    netlist, form = argv[1], argv[2]
    table = argv[3] if len(argv) == 4 else Path(__file__).resolve().parents[1] / "sizing" / "sizes.tcl"
    try:
        failures, count = check(netlist, form, table)
    except (OSError, CheckError) as error:
        print(f"ERROR {error}")
        return 2
    for line in failures:
        print(line)
    if failures:
        return 1
    print(f"netlist_check: {form} matches the sizing table ({count} devices)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
