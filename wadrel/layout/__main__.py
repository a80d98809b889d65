"""Build the primitive cells: Magic Tcl, GDS and SPICE under build/."""

import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from wadrel.layout.cells import CELLS
from wadrel.layout.magic import write_gds


def build_cell(name, out):
    generate, parameters = CELLS[name]
    # Magic loads a .mag left in its folder by an earlier build and paints over it
    folder = out / "layout" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    script, spice = generate(parameters, workdir=folder)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice" / f"{name}.spice").write_text(spice)
    write_gds(script, name, folder, (out / "gds" / f"{name}.gds").resolve())
    return name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wadrel.layout")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--jobs", type=int, default=2, help="Magic runs at once")
    args = parser.parse_args(argv)

    names = args.cells or sorted(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {unknown[0]}")
    out = Path(args.out)
    failed = 0
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {name: pool.submit(build_cell, name, out) for name in names}
        for name, future in futures.items():
            try:
                future.result()
                print(f"built {name}")
            except Exception as error:
                failed += 1
                print(f"FAILED {name}: {error}", file=sys.stderr)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
