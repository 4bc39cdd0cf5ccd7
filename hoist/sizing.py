"""Sizing files of the searches"""

import json
import math
import tomllib

import numpy as np

from hoist.record import SearchError


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SearchError(f"{path}: no {what}") from None
    except tomllib.TOMLDecodeError as error:
        raise SearchError(f"{path}: {error}") from None


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, (float, np.floating)):
        return f"{float(value):.6g}" if math.isfinite(value) and float(value) != int(value) else f"{float(value):.1f}"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise TypeError(f"no TOML form for {value!r}")


def table(name, values):
    return [f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in values.items()] + [""]
