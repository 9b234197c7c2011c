import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_RUN = ROOT / "build" / "signoff" / "sitclk"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}


class RunError(Exception):
    pass


def arguments(description, png):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN),
                        help="sign-off run folder (default build/signoff/sitclk)")
    parser.add_argument("--out", default=str(ROOT / "doc" / png))
    return parser


def spec_folder(run):
    folder = Path(run) / "spec"
    if not folder.is_dir():
        raise RunError(f"{folder} is missing: {run} is not a sign-off run folder")
    return folder


def cell_source(run, cell):
    """How the run simulated a cell, from the netlist that signoff wrote for it."""
    netlists = Path(run) / "netlists"
    if (netlists / f"{cell}.spice").is_file():
        return f"extracted {cell}"
    if (netlists / f"{cell}.schematic.spice").is_file():
        return f"{cell} schematic"
    raise RunError(f"{netlists} holds no {cell} netlist, so the plot cannot say what was simulated")


def cells_source(run, cells):
    """How the run simulated several cells, extracted ones first: 'extracted a, b; c schematic'."""
    sources = [cell_source(run, cell) for cell in cells]
    extracted = [source.removeprefix("extracted ") for source in sources if source.startswith("extracted ")]
    schematic = [source for source in sources if not source.startswith("extracted ")]
    return "; ".join(([f"extracted {', '.join(extracted)}"] if extracted else []) + schematic)


def need(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    print(f"read {path}")
    return path


def figures(log):
    """Every 'name = number' line of a run log, the last value of each name."""
    values = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", Path(log).read_text(errors="replace")):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return values


def printed_vector(log, name):
    """The values of a vector printed by ngspice's print, in index order, or None."""
    values = {}
    column = None
    for line in Path(log).read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0] == "Index":
            column = words.index(name) if name in words else None
            continue
        if column is None or len(words) <= column or not words[0].isdigit():
            continue
        try:
            values[int(words[0])] = float(words[column])
        except ValueError:
            column = None
    if not values:
        return None
    return [values[index] for index in sorted(values)]


def read_table(path, header):
    """A CSV file with exactly the given header, as {column: [float]}."""
    path = need(path)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    found = [word.strip() for word in rows[0]] if rows else []
    if found != list(header):
        raise RunError(f"{path}: header is {','.join(found) or 'empty'}, expected {','.join(header)}")
    columns = {name: [] for name in header}
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(header):
            raise RunError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        for name, text in zip(header, row):
            try:
                columns[name].append(float(text))
            except ValueError:
                raise RunError(f"{path}:{number}: {name} is not a number ({text!r})") from None
    if not columns[header[0]]:
        raise RunError(f"{path}: no data rows")
    return columns


def model_tables(run, name, header):
    """{corner: table} of one model output at every corner; fails if a corner lacks it."""
    folder = spec_folder(run) / "model"
    missing = [corner for corner in CORNERS if not (folder / corner / name).is_file()]
    if missing:
        raise RunError(f"{name} is missing for {', '.join(missing)} under {folder} "
                       "(has the model bench run in this folder?)")
    return {corner: read_table(folder / corner / name, header) for corner in CORNERS}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")
    return 0


def run_main(draw, argv=None):
    try:
        return draw(argv)
    except RunError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        return 1
