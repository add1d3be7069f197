import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
DATA_LANE = ROOT / "blocks" / "rx_data_lane.sp"


def _statements(text):
    """Netlist statements with continuation lines joined and end-of-line comments dropped."""
    statements = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ValueError("a continuation line opens the file")
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line.strip())
    return statements


def instances(names, hierarchy=DATA_LANE):
    """The instance lines of a hierarchy file by name, in the order asked, so a bench wires its
    blocks exactly as the lane does. A name that the file lacks fails."""
    found = {}
    for statement in _statements(pathlib.Path(hierarchy).read_text()):
        name = statement.split()[0].lower()
        if name.startswith("x"):
            found[name] = statement
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ValueError(f"{pathlib.Path(hierarchy).name} has no instance {', '.join(missing)}")
    return "\n".join(found[name.lower()] for name in names) + "\n"


def replace_nets(line, nets):
    """An instance line with some of its nets renamed. The subcircuit name and any parameters
    after it stay as they are, and a net that the line lacks fails."""
    fields = line.split()
    count = len(fields)
    while count > 1 and "=" in fields[count - 1]:
        count -= 1
    name, pins, cell, values = fields[0], fields[1:count - 1], fields[count - 1], fields[count:]
    unknown = [net for net in nets if net not in pins]
    if unknown:
        raise ValueError(f"{name} has no net {', '.join(unknown)}")
    return " ".join([name, *(nets.get(pin, pin) for pin in pins), cell, *values])
