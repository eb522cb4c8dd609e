import re
from pathlib import Path


class TableError(Exception):
    pass


def read_table(path):
    """The key-value pairs of sizing/sizes.tcl, as strings."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"sizing table {path} is missing (make sizes)")
    block = re.search(r"array\s+set\s+size\s*\{\n(.*?)\n\s*\}", path.read_text(), re.DOTALL)
    if not block:
        raise TableError(f"{path}: no 'array set size {{...}}' block")
    table = {}
    for line in block.group(1).splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", fields[0]):
            raise TableError(f"{path}: cannot read line '{line.strip()}'")
        if fields[0] in table:
            raise TableError(f"{path}: {fields[0]} is given twice")
        table[fields[0]] = fields[1]
    return table
