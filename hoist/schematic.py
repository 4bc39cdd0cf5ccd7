"""Bitcell schematic reader"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
DEVICES = {"sg13_lv_nmos.sym", "sg13_lv_pmos.sym"}
WIRING = {"lab_pin.sym", "lab_wire.sym", "ipin.sym", "opin.sym", "iopin.sym", "gnd.sym", "vdd.sym", "noconn.sym"}
# model range of the kit's sg13_lv devices (um)
WIDTHS = (0.15, 10.0)
LENGTHS = (0.13, 10.0)
WORD = re.compile(r"[^\s{]+")
ATTRIBUTE = re.compile(r'(\w+)=("(?:[^"\\]|\\.)*"|[^\s"]\S*)')


class SchematicError(ValueError):
    """A schematic that cannot give a device list."""


@dataclass(frozen=True)
class Instance:
    name: str
    symbol: str
    model: str
    w_um: float
    l_um: float
    fingers: int
    group: str


def closing(text, start):
    """Return the index of the brace that closes the one at start, or None."""
    depth, index = 0, start
    while index < len(text):
        if text[index] == "\\":
            index += 1
        elif text[index] in "{}":
            depth += 1 if text[index] == "{" else -1
            if depth == 0:
                return index
        index += 1
    return None


def records(path, text):
    """Split the file into records, each a list of words and brace contents."""
    found, tokens, index = [], [], 0
    while index < len(text):
        if text[index] == "\n":
            if tokens:
                found.append(tokens)
            tokens = []
            index += 1
        elif text[index].isspace():
            index += 1
        elif text[index] == "{":
            end = closing(text, index)
            if end is None:
                name = re.search(r"name=(\S+)", text[index:]) if tokens[:1] == ["C"] else None
                where = f"instance {name.group(1)}" if name else f"line {text.count(chr(10), 0, index) + 1}"
                raise SchematicError(f"{path}: {where}: braces do not close")
            tokens.append(text[index + 1:end])
            index = end + 1
        else:
            word = WORD.match(text, index).group()
            tokens.append(word)
            index += len(word)
    return found + [tokens] if tokens else found


def micrometres(text):
    """Return a length in um from 0.45u or from plain metres."""
    value = float(text[:-1]) if text.lower().endswith("u") else float(text) * 1e6
    if not math.isfinite(value) or value <= 0:
        raise ValueError(text)
    return round(value, 6)


def device(path, tokens, xschem, kit):
    """Return the Instance of one C record, or None for a wiring symbol."""
    attributes = {key: value.strip('"') for key, value in ATTRIBUTE.findall(tokens[-1])}
    name = attributes.get("name", "?")
    where = f"{path}: instance {name}"
    if len(tokens) != 7:
        raise SchematicError(f"{where}: malformed instance line")
    symbol = tokens[1]
    if symbol in WIRING:
        return None

    # check the symbol against the kit
    library, _, stem = symbol.rpartition("/")
    if stem not in DEVICES:
        raise SchematicError(f"{where}: unknown symbol {symbol}")
    if not library or not (xschem / library).is_dir():
        raise SchematicError(f"{where}: symbol library {library or '(none)'} not found in kit {kit}")
    if "group" not in attributes:
        raise SchematicError(f"{where}: no group attribute")

    # read the sizes
    sizes = {}
    for key, parse, default in (("m", float, "1"), ("ng", int, "1"), ("w", micrometres, None), ("l", micrometres, None)):
        text = attributes.get(key, default)
        if text is None:
            raise SchematicError(f"{where}: no {key} attribute")
        try:
            sizes[key] = parse(text)
        except ValueError:
            raise SchematicError(f"{where}: unreadable number {key}={text}") from None

    # Refuse a multiplier because hoist sizes a device by w and ng only,
    # and m would scale its drive without changing either.
    if sizes["m"] != 1:
        raise SchematicError(f"{where}: m={attributes['m']}, only m=1 is supported")
    if sizes["ng"] < 1:
        raise SchematicError(f"{where}: ng={sizes['ng']} is not a finger count")

    # A width without its unit reads as metres, so range it to the model.
    for key, (low, high) in (("w", WIDTHS), ("l", LENGTHS)):
        if not low - 1e-9 <= sizes[key] <= high + 1e-9:
            raise SchematicError(f"{where}: {key}={attributes[key]} is outside the model's {low} to {high} um")
    model = attributes.get("model", stem.removesuffix(".sym"))
    return Instance(name, symbol, model, sizes["w"], sizes["l"], sizes["ng"], attributes["group"])


def read(path, kit=KIT):
    """Return the device instances of an xschem schematic."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SchematicError(f"{path}: no such schematic") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"{path}: cannot read ({error})") from None

    # find the kit
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    if not (root / kit).is_dir():
        raise SchematicError(f"{path}: kit {kit} not found under {root}")
    xschem = root / kit / "libs.tech" / "xschem"

    # check the header, then walk the instances
    found = records(path, text)
    if not found or not " ".join(found[0]).startswith("v xschem version="):
        raise SchematicError(f"{path}: no xschem version header")
    instances = [device(path, tokens, xschem, kit) for tokens in found if tokens[0] == "C"]
    instances = [instance for instance in instances if instance]
    names = [instance.name for instance in instances]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SchematicError(f"{path}: instance {twice[0]}: name used twice")
    return instances


def groups(instances):
    """Return {group: [instance names]} from the group attributes alone."""
    found = {}
    for instance in instances:
        found.setdefault(instance.group, []).append(instance.name)
    return found


def write_widths(path, widths, lengths=None):
    """Set the w attribute of every device to its group's width in um, in place, and l to its group's length
    where lengths are given.

    Only the w and l values change. The file is read back, and it must give every
    device its group's new sizes.
    """
    path = Path(path)
    instances = read(path)
    by_name = {instance.name: instance.group for instance in instances}
    written = [("w", widths)] + ([("l", lengths)] if lengths is not None else [])
    for key, sizes in written:
        if missing := sorted(set(by_name.values()) - set(sizes)):
            raise SchematicError(f"{path}: no {'width' if key == 'w' else 'length'} for group {', '.join(missing)}")
    text = path.read_text()

    # rewrite the w= and l= lines of each device's attribute block
    pieces, index, changed = [], 0, set()
    for match in re.finditer(r"^C \{[^}\n]*\}[^{\n]*\{", text, re.M):
        start = match.end() - 1
        end = closing(text, start)
        block = text[start:end + 1]
        name = re.search(r"(?<=[\s{])name=([^\s}]+)", block)
        if not name or name.group(1) not in by_name:
            continue
        for key, sizes in written:
            size = sizes[by_name[name.group(1)]]
            block, count = re.subn(rf"(?<=[\s{{]){key}=[^\s}}]+", f"{key}={round(size, 3):g}u", block)
            if count != 1:
                raise SchematicError(f"{path}: instance {name.group(1)} has {count} {key} attributes")
        pieces += [text[index:start], block]
        index = end + 1
        changed.add(name.group(1))
    pieces.append(text[index:])
    if missing := sorted(set(by_name) - changed):
        raise SchematicError(f"{path}: instance {', '.join(missing)} not rewritten")

    # write beside the file, read back, then replace
    partial = path.with_name(path.name + ".part")
    partial.write_text("".join(pieces))
    try:
        for instance in read(partial):
            for key, sizes in written:
                found = instance.w_um if key == "w" else instance.l_um
                if abs(found - sizes[instance.group]) > 1e-9:
                    raise SchematicError(f"{path}: {instance.name} reads back at {key}={found} um")
    except SchematicError:
        partial.unlink()
        raise
    partial.replace(path)
