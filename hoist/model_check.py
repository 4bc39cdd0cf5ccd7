"""Array model pattern check"""

import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "benches" / "make_pattern.py"
COLUMNS = 8
# read <select ns> <row> <OUT0..OUT7> <OUTB0..OUTB7>
READ = re.compile(r"read (\d+\.\d{3}) ([0-9]+) ([01xz]{8}) ([01xz]{8})", re.IGNORECASE)


class CheckError(ValueError):
    """A log or a schedule that can't be checked."""


def generator(path=GENERATOR):
    spec = importlib.util.spec_from_file_location("make_pattern", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def edges(wave, edge):
    """(time in ps, new level) of every change of a bench input, taken at the middle of its edge."""
    starts, ends = wave.points[1::2], wave.points[2::2]
    return [(round(1e3 * (start + edge / 2)), level) for (start, _), (_, level) in zip(starts, ends)]


def level_at(changes, time):
    level = 0
    for at, new in changes:
        if at > time:
            break
        level = new
    return level


def pulses(changes):
    """(rise, fall) in ps of every high pulse of a bench input."""
    rises = [at for at, level in changes if level]
    falls = [at for at, level in changes if not level]
    if len(rises) != len(falls) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise CheckError("a bench input rises and never falls")
    return list(zip(rises, falls))


def expected_reads(make=None):
    """(select in ps, row, bits by column) of every read, with the word last written to its row."""
    make = make or generator()
    schedule = make.plan()
    data = [edges(wave, make.EDGE) for wave in schedule.data]

    # sample the data in the middle of every write pulse
    writes = []
    for row, wave in enumerate(schedule.wsel):
        for rise, fall in pulses(edges(wave, make.EDGE)):
            middle = (rise + fall) // 2
            writes.append((middle, row, tuple(level_at(changes, middle) for changes in data)))
    writes.sort()

    found = []
    for select, row in schedule.reads:
        at = round(1e3 * (select + make.EDGE / 2))
        before = [bits for time, written, bits in writes if written == row and time < at]
        if not before:
            raise CheckError(f"row {row} is read at {at / 1e3:.3f} ns before it is written")
        found.append((at, row, before[-1]))
    if not found:
        raise CheckError("the pattern has no read")
    return found


def parse(path):
    """(line number, select text, row, OUT bits, OUTB bits) of every read in a testbench log."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such log")

    reads = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = READ.fullmatch(line.strip())
        if not match:
            raise CheckError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}")
        select, row, out, outb = match.groups()
        reads.append((number, select, int(row), out.lower(), outb.lower()))
    if not reads:
        raise CheckError(f"{path}: no read in the log")
    return reads


def check(path, expected=None):
    """Wrong bits, bits in the pattern, reads missing, reads extra, and one message a problem."""
    expected = expected if expected is not None else expected_reads()
    words = {(f"{at / 1e3:.3f}", row): bits for at, row, bits in expected}
    problems = []
    seen = {}
    wrong = extra = 0

    for number, select, row, out, outb in parse(path):
        key = (select, row)
        where = f"{path}:{number}: read of row {row} at {select} ns"
        if key not in words:
            extra += 1
            problems.append(f"{where} is not in the pattern")
            continue
        if key in seen:
            extra += 1
            problems.append(f"{where} appears again, first on line {seen[key]}")
            continue
        seen[key] = number

        # count a bit once, whether OUT, OUTB or both are wrong
        word = words[key]
        wrong_columns = [column for column, bit in enumerate(word)
                         if out[column] != str(bit) or outb[column] != str(1 - bit)]
        wrong += len(wrong_columns)
        if any(value in "xz" for value in out + outb):
            problems.append(f"{where} has unknown outputs (x or z): OUT {out} OUTB {outb}")
        elif wrong_columns:
            expected_word = "".join(str(bit) for bit in word)
            problems.append(f"{where} is wrong in columns {wrong_columns}: OUT {out} OUTB {outb}, "
                            f"expected OUT {expected_word}")

    missing = [key for key in words if key not in seen]
    for select, row in missing:
        problems.append(f"{path}: read of row {row} at {select} ns is missing")
    return wrong, COLUMNS * len(words), len(missing), extra, problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m hoist.model_check LOG", file=sys.stderr)
        return 2
    try:
        wrong, bits, missing, extra, problems = check(argv[0])
    except CheckError as error:
        print(f"model_check: {error}")
        return 1
    for problem in problems:
        print(f"model_check: {problem}")
    summary = f"model pattern: {wrong} wrong bits of {bits}"
    if missing:
        summary += f", {missing} reads missing"
    if extra:
        summary += f", {extra} reads extra"
    print(summary)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
