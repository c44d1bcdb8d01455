# Layout and netlist build

import argparse
import subprocess
import sys
import time
from pathlib import Path

from ilistack import cells, magic, schematic

LIMITS = "signoff/primitives.limits.toml"
ROOT = Path(__file__).resolve().parents[1]


def build_cells(chosen, build_dir="build", drc=False, xschem=()):
    """Write the layout and netlist of each cell, except the netlists named in xschem."""
    build_dir = Path(build_dir)

    # Refuse two cells of one name, whose files would overwrite each other
    names = [cell.name for cell in chosen]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise ValueError(f"{', '.join(doubled)}: two cells of one name in one build")

    # Draw every layout and netlist in memory first, so that bad parameters stop the build before any file
    chosen = [schematic.validated(cell) for cell in chosen]
    layouts = [(cell, cell.draw()) for cell in chosen]
    netlists = {
        build_dir / "netlist" / f"{cell.name}.spice": schematic.cell_netlist(cell)
        for cell in chosen if cell.name not in xschem
    }

    # Write the netlists
    for path, text in netlists.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"netlist  {path}", flush=True)

    # Run Magic on each layout
    for cell, layout in layouts:
        start = time.monotonic()
        gds = magic.write_cell(layout, build_dir, drc=drc)
        print(f"layout   {gds}  ({time.monotonic() - start:.1f} s)", flush=True)
        if drc:
            report = build_dir / "magic" / f"{cell.name}.drc"
            count = report.read_text().splitlines()[0].split()[1]
            print(f"drc      {cell.name}: {count} Magic full-rule errors", flush=True)


def write_config(path, chosen, build_dir, benches=()):
    """Write a small sign-off configuration of the chosen cells on the primitives' limits.

    Each bench is a (name, deck) pair. signoff asks an analog configuration
    for its binding bench even where, as in extraction, it runs none.
    """
    build_dir = Path(build_dir).resolve()
    lines = [f'include = "{LIMITS}"', "", "[library]",
             "cells = [" + ", ".join(f'"{cell.name}"' for cell in chosen) + "]",
             f'layout = "{build_dir}/gds/{{cell}}.gds"',
             f'schematic = "{build_dir}/netlist/{{cell}}.spice"', ""]
    for cell in chosen:
        lines += ["[[cell]]", f'name = "{cell.name}"', f'ports = "{" ".join(cell.ports)}"', ""]
    for name, deck in benches:
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{deck}"', ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def extract(chosen, build_dir, name, jobs=None, error=RuntimeError):
    """Build the cells, extract them with signoff extract, and return each one's extracted netlist.

    The configuration NAME.toml, signoff's working files and the netlists all
    stay under build_dir. Any failure raises error.
    """
    build_dir = Path(build_dir)
    build_cells(chosen, build_dir)
    config = write_config(build_dir / f"{name}.toml", chosen, build_dir)
    return run_extract(config, [cell.name for cell in chosen], build_dir, jobs, error)


def run_extract(config, names, build_dir, jobs=None, error=RuntimeError):
    """Extract the named cells of a configuration with signoff extract, and return each one's netlist.

    signoff's working files go to build_dir/signoff and the netlists to
    build_dir/extracted. Any failure raises error.
    """
    build_dir = Path(build_dir)
    folder = build_dir / "extracted"
    for cell in names:
        (folder / f"{cell}.spice").unlink(missing_ok=True)
    command = ["signoff", "extract", str(config), *names, *(["-j", str(jobs)] if jobs else []),
               "--out", str(build_dir / "signoff"), "--to", str(folder)]
    print("run      " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as failure:
        raise error(f"signoff extract did not run: {failure}") from None
    if result.returncode != 0:
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-3:])
        raise error(f"signoff extract exited with {result.returncode}: {tail}")
    paths = {cell: folder / f"{cell}.spice" for cell in names}
    missing = [cell for cell, path in paths.items() if not path.is_file()]
    if missing:
        raise error(f"signoff extract wrote no netlist for {', '.join(missing)}")
    return paths


def build(build_dir="build", names=None, drc=False):
    """Build the configured cells, or those of them named."""
    built = cells.CELLS + cells.BLOCKS
    chosen = [cell for cell in built if not names or cell.name in names]
    unknown = set(names or ()) - {cell.name for cell in built}
    if unknown:
        raise SystemExit(f"unknown cell(s): {', '.join(sorted(unknown))}")
    build_cells(chosen, build_dir, drc, cells.XSCHEM_CELLS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilistack.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--drc", action="store_true", help="also count Magic's full-rule DRC errors")
    args = parser.parse_args(argv)
    build(args.build, args.cells, args.drc)


if __name__ == "__main__":
    sys.exit(main())
