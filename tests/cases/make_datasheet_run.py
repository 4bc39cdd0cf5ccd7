"""Trimmed copy of a signoff run for the datasheet tests"""

import argparse
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "datasheet_run"
FIGURE_LINE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$")

CORNERS = ["tt_27", "ss_m55", "ss_125", "ff_m55", "ff_125", "sf_m55", "sf_125", "fs_m55", "fs_125"]

# run folders that the generator or the check read
KEEP = {
    "rhsp16t": [f"rsnm/{corner}" for corner in CORNERS]
    + ["rsnm/tt_27_sample_*", "rsnm/tt_27_vdd_1.08_sample_*", "wwtv/tt_27", "wwtv/ss_m55", "seu/tt_27",
       "hold/tt_27", "wat/tt_27", "rat/tt_27", "seu_access/tt_27"],
    "sense_amp": [f"resolve/{corner}" for corner in CORNERS] + ["offset/tt_27_sample_*"],
    "sram8x8": ["pattern/*", "column_read/*"],
}


def deck(source):
    """Title, wrdata and strike lines of a deck."""
    lines = source.read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if line.startswith(("wrdata", "ifast_"))]
    return "\n".join(kept) + "\n"


def trim(name, run, out, config):
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    shutil.copy2(config, out / "config.toml")
    for part in ("report.json", "spec/table.md", "spec/values.csv"):
        (out / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(run / part, out / part)

    # trim logs and decks to what the tools read
    folders = sorted({folder for pattern in KEEP[name] for folder in (run / "spec").glob(pattern)})
    for folder in folders:
        target = out / folder.relative_to(run)
        target.mkdir(parents=True, exist_ok=True)
        for log in ("run.log", "post.log", "command.log"):
            if (folder / log).is_file():
                lines = [line for line in (folder / log).read_text().splitlines() if FIGURE_LINE.match(line)]
                if lines:
                    (target / log).write_text("\n".join(lines) + "\n")
        if (folder / "run.sp").is_file() and "_sample_" not in folder.name:
            (target / "run.sp").write_text(deck(folder / "run.sp"))
        for reads in folder.glob("*_reads.txt"):
            shutil.copy2(reads, target / reads.name)

    # waveforms are never committed, so none is copied and tests/cases/waveforms.py writes synthetic ones
    size = sum(path.stat().st_size for path in out.rglob("*") if path.is_file())
    print(f"make_datasheet_run: {name}, {len(folders)} run folders, {size / 1e3:.0f} kB in {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim a whole signoff run into a datasheet test fixture.")
    parser.add_argument("name", choices=sorted(KEEP))
    parser.add_argument("run", help="the whole run's folder")
    parser.add_argument("--config", help="the configuration that the run was made from (default signoff/NAME.toml)")
    args = parser.parse_args(argv)
    trim(args.name, Path(args.run), FIXTURE / args.name, Path(args.config or ROOT / "signoff" / f"{args.name}.toml"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
