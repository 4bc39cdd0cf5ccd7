"""Cell netlist reader and writer"""

import re
from pathlib import Path

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    """A netlist that cannot give the cell's devices."""


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def logical_lines(text):
    """The netlist's lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def body(path, text, cell, ports):
    """The device lines of the cell's subcircuit, after checking its ports."""
    lines = logical_lines(text)
    heads = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\b", line, re.I)]
    if len(heads) != 1:
        raise NetlistError(f"{path}: expected one .subckt {cell}, found {len(heads)}")
    found = lines[heads[0]].split()[2:]
    if [port for port in found if "=" not in port] != list(ports):
        raise NetlistError(f"{path}: .subckt {cell} has ports {' '.join(found)}, expected {' '.join(ports)}")
    inside = []
    for line in lines[heads[0] + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            return inside
        inside.append(line)
    raise NetlistError(f"{path}: .subckt {cell} has no .ends")


def read(path, cell, ports, text=None):
    """The transistors of one subcircuit: {name: dict(kind, d, g, s, b, w, l, ng, m)} with sizes in um.

    name is the instance name without its X prefix, as the schematic gives it.
    """
    path = Path(path)
    if text is None:
        if not path.is_file():
            raise NetlistError(f"{path}: netlist not found")
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"{path}: netlist cannot be read ({error})") from None

    devices = {}
    for line in body(path, text, cell, ports):
        fields = line.split()
        if not fields[0].upper().startswith("X") or len(fields) < 6:
            raise NetlistError(f"{path}: cannot read line '{line}'")
        name, nets, model = fields[0][1:], fields[1:5], fields[5]
        if model not in MODELS or any("=" in net for net in nets):
            raise NetlistError(f"{path}: cannot read device line '{line}'")
        params = {}
        for item in fields[6:]:
            key, equals, value = item.partition("=")
            if not equals:
                raise NetlistError(f"{path}: cannot read parameter '{item}' of {name}")
            try:
                params[key.lower()] = spice_value(value)
            except ValueError:
                raise NetlistError(f"{path}: {name} has an unreadable {key}={value}") from None
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{path}: {name} lacks w or l")
        if name in devices:
            raise NetlistError(f"{path}: device {name} appears twice")
        devices[name] = dict(kind=MODELS[model], d=nets[0], g=nets[1], s=nets[2], b=nets[3],
                             w=round(params["w"] * 1e6, 6), l=round(params["l"] * 1e6, 6),
                             ng=params.get("ng", 1), m=params.get("m", 1))
    return devices


def resize(text, widths, cell, ports, path="netlist", lengths=None):
    """Return the netlist with each named device at its new width, and length where given, in um.

    Every device of the cell must have a width, so that none is left behind.
    lengths may name every device or none. The result is read back to check it.
    """
    devices = read(path, cell, ports, text=text)
    for sizes, kind in ((widths, "width"), (lengths, "length")):
        if sizes is None:
            continue
        if missing := sorted(set(devices) - set(sizes)):
            raise NetlistError(f"{path}: no new {kind} for {', '.join(missing)}")
        if unknown := sorted(set(sizes) - set(devices)):
            raise NetlistError(f"{path}: no device {', '.join(unknown)} in .subckt {cell}")

    # rewrite the w= and l= fields of each device line
    fields_to_write = [("w", widths)] + ([("l", lengths)] if lengths is not None else [])
    lines = []
    for line in text.splitlines():
        fields = line.split()
        name = fields[0][1:] if fields and fields[0][:1].upper() == "X" else None
        if name in widths:
            for key, sizes in fields_to_write:
                line, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={sizes[name]:.3f}u", line, flags=re.I)
                if count != 1:
                    raise NetlistError(f"{path}: {name} has no {key}= on its own line")
        lines.append(line)
    result = "\n".join(lines) + "\n"

    # read the new netlist back
    for name, device in read(path, cell, ports, text=result).items():
        for key, sizes in fields_to_write:
            if abs(device[key] - sizes[name]) > 1e-6:
                raise NetlistError(f"{path}: {name} reads back at {key}={device[key]} um, not {sizes[name]} um")
    return result
