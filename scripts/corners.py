"""Corners of the channel by name: the locked ones and the crossings of benches/crossings.toml."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILES = ("signoff/channel.limits.toml", "benches/crossings.toml")


def read(files=FILES):
    """{name: (process, vdd, temperature, res, cap)}, with typ where a corner names no passive corner."""
    corners = {}
    for name in files:
        for corner in tomllib.loads((ROOT / name).read_text()).get("corner", []):
            if corner["name"] in corners:
                raise ValueError(f"{name}: corner {corner['name']} is defined twice")
            corners[corner["name"]] = (corner["process"], corner["vdd"], corner["temp"],
                                       corner.get("res", "typ"), corner.get("cap", "typ"))
    return corners
