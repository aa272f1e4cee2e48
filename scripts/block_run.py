#!/usr/bin/env python3
"""Run a block testbench at one corner with the kit's models, outside signoff.

usage: scripts/block_run.py BENCH CORNER [--seed N] [--param NAME=VALUE ...]
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corners  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

CORNERS = corners.read()

# VG that the poly reference gives at each corner, for testbenches of the blocks that it feeds
VG_REFERENCE = {"tt": 0.52, "ss_cold": 0.556, "ss_hot": 0.606, "ff_hot": 0.491,
                "ss_cold_hv": 0.419, "ff_hot_lv": 0.653, "sf": 0.52, "fs": 0.521,
                "ff_cold": 0.448, "ss_cold_low": 0.418, "tt_cold_lv": 0.506, "ff_hot_lv_low": 0.49, "ss_hot_low": 0.455}


def section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if match is None:
        raise SystemExit(f"{path}: no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, seed):
    process, vdd, temp, res, cap = CORNERS[corner]
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    text = "\n".join(section(library, process + ("_mm" if seed else "")))
    # the kit pairs its passive corners with typical transistors only
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    lines = [text, f".option seed={seed or 1} reltol=1e-4", f".temp {temp}", f".param vdd={vdd}", f".param vg_ref={VG_REFERENCE[corner]}"]
    return "\n".join(lines) + "\n"


def cells(deck_text, folder, layout):
    """The project's cells, and the kit's standard cells where the deck reaches the phase generator."""
    paths = sorted(Path(folder).glob("*.sp"))
    if layout:
        extracted = ROOT / "build/extracted/zvs_core.spice"
        if not extracted.is_file():
            raise SystemExit(f"{extracted}: no such file (signoff extract signoff/zvs_core.toml makes it)")
        paths = [path for path in paths if path.name != "zvs_core.sp"] + [extracted]
    lines = [f".include {path}" for path in paths]
    if re.search(r"\b(channel|channel_core|phase_gen)\b", deck_text):
        kit = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
        lines.insert(0, f".include {kit}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--param", action="append", default=[])
    parser.add_argument("--out", default=None)
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of cell netlists, for design variants")
    parser.add_argument("--layout", action="store_true", help="simulate the drawn core from its extracted netlist")
    args = parser.parse_args()

    bench = Path(args.bench)
    if not bench.is_file():
        bench = ROOT / "benches/blocks" / f"{args.bench}.sp"
    if not bench.is_file():
        raise SystemExit(f"no testbench {args.bench}")
    lines = bench.read_text().split("\n")
    title, body = lines[0], "\n".join(line for line in lines[1:] if not re.match(r"(?i)\.(include\s+\S*cells/|lib\s)", line))
    # ngspice keeps $ROOT as written, and d_cosim needs the path of the controller's vvp image
    body = body.replace("$ROOT", str(ROOT))
    name = bench.stem + (f"_seed{args.seed}" if args.seed else "")
    folder = Path(args.out) if args.out else ROOT / "build/blocks" / name / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    params = "".join(f".param {item}\n" for item in args.param)
    deck = folder / "run.sp"
    deck.write_text(f"{title} at {args.corner}\n{header(args.corner, args.seed)}{params}{cells(body, args.cells, args.layout)}{body}\n")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = [line for line in result.stdout.split("\n") if re.match(r"^\s*[A-Za-z_]\w*\s*=\s*[-+0-9.eE]+", line)]
    errors = [line for line in (result.stdout + result.stderr).split("\n")
              if re.search(r"^\s*(Error|ERROR)\b|singular matrix|[Tt]imestep too small|simulation\(s\) aborted|[Nn]o convergence", line)]
    for line in figures:
        print(line.strip())
    show = folder / "core_op_show.txt"
    if show.is_file():
        # the core's margins by nets, as the channel's headroom row reads them, for the schematic and the drawn core
        sys.path.insert(0, str(ROOT))
        from zvs import headroom, measure
        netlist = ROOT / ("build/extracted/zvs_core.spice" if args.layout else "cells/zvs_core.sp")
        try:
            margins = headroom.from_files(netlist, [("sample", show)], "m.xcore.")
        except measure.MeasureError as error:
            print(f"{bench.stem} at {args.corner}: {error}", file=sys.stderr)
            return 1
        for name, number in margins.items():
            print(f"{name} = {number:.4g}")
    if bench.stem in ("core_contrib", "input_offset"):
        # the deck writes each device's output with its threshold raised, and the sums are taken in python
        sys.path.insert(0, str(ROOT))
        from zvs import measure, sensitivity
        try:
            contributions = sensitivity.BENCHES[bench.stem](folder)
        except measure.MeasureError as error:
            print(f"{bench.stem} at {args.corner}: {error}", file=sys.stderr)
            return 1
        for name, number in contributions.items():
            print(f"{name} = {number:.6g}")
    if result.returncode != 0 or errors:
        for line in errors[:10]:
            print(f"ngspice: {line.strip()}", file=sys.stderr)
        print(f"{bench.stem} at {args.corner}: failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
