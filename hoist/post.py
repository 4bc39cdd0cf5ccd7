"""Figures from the data that a bench wrote"""

import os
import sys
from pathlib import Path

from hoist import measures, pattern as array, sense, seu_access as access, seu_read as during_read


def rsnm(folder):
    forced, out_a, out_b, *inner = measures.load_table(Path(folder) / "rsnm.dat", 7, least_rows=100)[1:]
    upper, lower = measures.rsnm_rotated(forced, out_a, out_b, inner)
    return {"rsnm_upper_mv": 1e3 * float(upper), "rsnm_lower_mv": 1e3 * float(lower),
            "rsnm_mv": 1e3 * float(min(upper, lower))}


def wwtv(folder):
    columns = measures.load_table(Path(folder) / "wwtv.dat", 10, least_rows=100)
    time, vdd, wwl = columns[0], columns[1], columns[2]
    one = measures.write_trip(time, wwl, *columns[3:7], stored=1, vdd=vdd[0])
    zero = measures.write_trip(time, wwl, *columns[7:11], stored=0, vdd=vdd[0])
    return {"wwtv_one_mv": 1e3 * one, "wwtv_zero_mv": 1e3 * zero, "wwtv_mv": float(measures.wwtv_mv(one, zero))}


def rat(folder):
    columns = measures.load_table(Path(folder) / "rat.dat", 8, least_rows=100)
    time, vdd, wl = columns[0], columns[1], columns[2]
    zero = measures.read_access(time, wl, *columns[3:9], stored=0, vdd=vdd[0])
    return {"rat_zero_ps": 1e12 * zero, "rat_ps": 1e12 * zero}


def wat(folder):
    columns = measures.load_table(Path(folder) / "wat.dat", 10, least_rows=100)
    time, vdd, wwl = columns[0], columns[1], columns[2]
    one = measures.write_access(time, wwl, *columns[3:7], stored=1, vdd=vdd[0])
    zero = measures.write_access(time, wwl, *columns[7:11], stored=0, vdd=vdd[0])
    return {"wat_one_ps": 1e12 * one, "wat_zero_ps": 1e12 * zero, "wat_ps": measures.slower_ps(one, zero)}


def resolve(folder):
    columns = measures.load_table(Path(folder) / "resolve.dat", 6, least_rows=100)
    return sense.resolve(*columns)


def offset_steps(folder):
    columns = measures.load_table(Path(folder) / "offset_steps.dat", 5, least_rows=100)
    return sense.stepped_offset(*columns)


def array_reads(folder, name):
    """Figures of an array deck's reads from NAME.dat, with one line a read in NAME_reads.txt."""
    columns = measures.load_table(Path(folder) / f"{name}.dat", array.VECTORS, least_rows=100)
    found = array.reads(array.unpack(columns))
    (Path(folder) / f"{name}_reads.txt").write_text(array.report(found))
    return array.summary(found)


def pattern(folder):
    return array_reads(folder, "pattern")


def column_read(folder):
    return array_reads(folder, "column_read")


def seu_access(folder):
    return access.measure(folder)


def seu_read(folder):
    return during_read.measure(folder)


BENCHES = {"rsnm": rsnm, "wwtv": wwtv, "rat": rat, "wat": wat, "resolve": resolve, "offset_steps": offset_steps,
           "pattern": pattern, "column_read": column_read, "seu_access": seu_access,
           "seu_read": seu_read}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python -m hoist.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("hoist.post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except measures.MeasureError as error:
        print(f"hoist.post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
