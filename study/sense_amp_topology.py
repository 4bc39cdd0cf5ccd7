"""Sense amplifier offset against its precharge devices and latch length"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hoist import ngspice, post, sense_search  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "sense_amp.spice"
LIMITS = ROOT / "signoff" / "sense_amp.limits.toml"

# Gate shift that gives each device's weight in the offset, in V
SHIFT = 0.01

# Each variant drops devices from the drawn amplifier or changes one length
VARIANTS = {
    "as drawn": dict(drop=(), lengths={}),
    "no equalizer": dict(drop=("XPE",), lengths={}),
    "no inner precharge, no equalizer": dict(drop=("XPX1", "XPX2", "XPE"), lengths={}),
    "latch_n at L 0.13 um": dict(drop=(), lengths={"XNL1": 0.13, "XNL2": 0.13}),
}


def variant(text, drop, lengths):
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in drop:
            continue
        if name in lengths:
            line = re.sub(r"(?<=\s)l=\S+", f"l={lengths[name]}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def shifted(text, device, volts):
    """The netlist with a source of the given voltage in series with one device's gate."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == device:
            gate = fields[2]
            fields[2] = f"{gate}_shifted"
            lines += [" ".join(fields), f"vshift {fields[2]} {gate} {volts}"]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def loose(bench):
    """A bench with the kit's default tolerances in place of the tight ones."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    return re.sub(r"reltol=\S+ vntol=\S+ abstol=\S+ ", "", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--stepped", type=int, default=4, help="samples also run with the stepped split")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--folder", default=str(ROOT / "build" / "study" / "sense_amp_topology"))
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    corner = ngspice.load_corners(LIMITS)["tt_27"]
    text = NETLIST.read_text()

    # write each variant's netlist, then one deck per sample and bench
    jobs, keys = [], []
    for index, (name, change) in enumerate(VARIANTS.items()):
        path = folder / f"variant{index}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(variant(text, **change))
        for seed in range(1, args.samples + 1):
            for bench in ("offset", "offset_steps") if seed <= args.stepped else ("offset",):
                deck = ngspice.compose(ROOT / "benches" / f"{bench}.sp", [path], corner, seed)
                jobs.append((deck, folder / f"v{index}_{bench}_{seed}"))
                keys.append((name, bench, seed))

    # A 10 mV shift on each device's gate, without mismatch. The bench's BL gets 0.1 mV more, because
    # the bisection's first split of 0 mV would hold the symmetric latch at its metastable point.
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    nudged = folder / "offset_nudged.sp"
    line = "vbl bl 0 {vdd - 0.025 + split_mv / 2000}"
    nudged.write_text((ROOT / "benches" / "offset.sp").read_text().replace(line, line[:-1] + " + 0.0001}"))
    for device in [None] + devices:
        path = folder / f"shift_{device or 'none'}.spice"
        path.write_text(shifted(text, device, SHIFT) if device else text)
        deck = ngspice.compose(nudged, [path], corner)
        jobs.append((deck, folder / f"shift_{device or 'none'}"))
        keys.append(("shift", device, None))

    # the stepped split at the kit's default tolerances
    loose_deck = folder / "offset_steps_loose.sp"
    loose_deck.write_text(loose("offset_steps"))
    for seed in range(1, args.stepped + 1):
        deck = ngspice.compose(loose_deck, [NETLIST], corner, seed)
        jobs.append((deck, folder / f"loose_{seed}"))
        keys.append(("loose", "offset_steps", seed))
    print(f"study: {len(jobs)} runs on {args.jobs} jobs", flush=True)
    results = ngspice.run_many(jobs, args.jobs)

    # read the stepped offsets from their data
    figures = {}
    for key, (_, run), result in zip(keys, jobs, results):
        if isinstance(result, Exception):
            figures[key] = str(result).replace(str(run), "<run>")
            continue
        if key[1] == "offset_steps" or key[0] == "loose":
            try:
                result = post.offset_steps(run)
            except ValueError as error:
                figures[key] = str(error)
                continue
        figures[key] = result["offset_mv"]

    # one row a variant
    print(f"| variant | sigma (mV) | 3 sigma offset (mV) | stepped minus bisection, seeds 1 to {args.stepped} (mV) |")
    print("|---|---|---|---|")
    for name in VARIANTS:
        samples = [figures[(name, "offset", seed)] for seed in range(1, args.samples + 1)]
        failed = [value for value in samples if isinstance(value, str)]
        if failed:
            print(f"| {name} | {len(failed)} samples failed: {failed[0]} | | |")
            continue
        mean, sigma, three = sense_search.three_sigma(samples)
        gaps = []
        for seed in range(1, args.stepped + 1):
            stepped = figures[(name, "offset_steps", seed)]
            gaps.append(stepped if isinstance(stepped, str) else f"{stepped - figures[(name, 'offset', seed)]:+.2f}")
        print(f"| {name} | {sigma:.1f} | {three:.1f} | {', '.join(gaps)} |")

    # weight of each device: offset moved per volt of gate shift
    base = figures[("shift", None, None)]
    print("\n| device | offset per gate shift (mV/mV) |\n|---|---|")
    for device in devices:
        moved = figures[("shift", device, None)]
        print(f"| {device[1:]} | {moved if isinstance(moved, str) else f'{(moved - base) / (1e3 * SHIFT):+.2f}'} |")

    # stepped split at default tolerances against the tight bisection
    print("\n| seed | stepped at default tolerances minus bisection (mV) |\n|---|---|")
    for seed in range(1, args.stepped + 1):
        stepped = figures[("loose", "offset_steps", seed)]
        bisected = figures[("as drawn", "offset", seed)]
        print(f"| {seed} | {stepped if isinstance(stepped, str) else f'{stepped - bisected:+.2f}'} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
