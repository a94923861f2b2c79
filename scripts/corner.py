#!/usr/bin/env python3
"""Corner header and .spiceinit for ngspice runs made outside signoff."""
import argparse
import os
import resource
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "narvo.limits.toml"
OSDI = "models/osdi/bsimcmg.osdi"

# Crossings of the specification's ranges, each a locked corner with some settings moved
CROSSINGS = {
    "ss_cold": ("ss", {"temp": -40}),
    "ff_hot_low": ("ff", {"temp": 125, "vdd": 0.665}),
    "ss_passives_low": ("ss", {"res_scale": 0.8, "cap_scale": 0.8}),
    "ff_passives_high": ("ff", {"res_scale": 1.2, "cap_scale": 1.2}),
    # the stretch point of the specification, kept beside the crossings for block benches
    "ss_wire2": ("ss", {"wire_scale": 2}),
}
SETTINGS = ("vdd", "temp", "res_scale", "cap_scale", "wire_scale")
# The gear timer's code at the logic's reset, which the lane drives
GEAR_AT = 1


def workers(default):
    """ngspice runs a script may keep going at once: NARVO_JOBS where it is set, one in a
    signoff run, where every bench holds one of signoff's cores, else the script's default."""
    if os.environ.get("NARVO_JOBS"):
        count = int(os.environ["NARVO_JOBS"])
        if count < 1:
            raise ValueError("NARVO_JOBS must be at least 1")
        return count
    return 1 if os.environ.get("SIGNOFF_HEADER") else default


def print_bench_times(started):
    """Wall and CPU seconds of a bench from started (time.monotonic()), its own and its finished
    child processes' together, so that a sign-off run's logs show where the time went."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"bench_wall_s = {time.monotonic() - started:.1f}")
    print(f"bench_cpu_s = {cpu:.1f}")


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(root, "asap7", OSDI).is_file():
        sys.exit(f"corner: no ASAP7 kit under {root}")
    return Path(root, "asap7")


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def resolve(name, overrides=None):
    """A locked corner, or a crossing, as (locked corner name, settings moved from it)."""
    moved = {}
    if name in CROSSINGS:
        name, moved = CROSSINGS[name][0], dict(CROSSINGS[name][1])
    moved.update(overrides or {})
    unknown = set(moved) - set(SETTINGS)
    if unknown:
        raise ValueError(f"unknown corner setting {', '.join(sorted(unknown))}")
    return name, moved


def moved_lines(moved):
    """Header lines that move a corner's settings; they follow the corner's own and so win."""
    lines = []
    if moved:
        lines.append("* settings moved from the corner")
    if "temp" in moved:
        lines.append(f".temp {moved['temp']}")
    lines += [f".param {key}={moved[key]}" for key in SETTINGS if key in moved and key != "temp"]
    return "\n".join(lines) + "\n" if lines else ""


def header(name, wire_scale=None, overrides=None):
    table = corners()
    try:
        name, moved = resolve(name, overrides)
    except ValueError as error:
        sys.exit(f"corner: {error}")
    if name not in table:
        sys.exit(f"corner: unknown corner {name!r} (have {', '.join(list(table) + list(CROSSINGS))})")
    if wire_scale is not None:
        moved["wire_scale"] = wire_scale
    corner = table[name]
    params = dict(corner.get("params", {}))
    kit = pdk_root()
    lines = [
        f"* {name}",
        f".include {kit}/models/ngspice/7nm_{corner['process'].upper()}.pm",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n" + moved_lines(moved)


def spiceinit():
    return f"set num_threads=1\nosdi {pdk_root()}/{OSDI}\n"


def environment(name, wire_scale=None):
    """The variables signoff sets for a command bench, for runs made by hand."""
    corner = corners()[name]
    params = dict(corner.get("params", {}))
    if wire_scale is not None:
        params["wire_scale"] = wire_scale
    env = {
        "SIGNOFF_CORNER": name,
        "SIGNOFF_PROCESS": corner["process"],
        "SIGNOFF_VDD": str(corner["vdd"]),
        "SIGNOFF_TEMP": str(corner["temp"]),
    }
    env.update({f"SIGNOFF_{key.upper()}": str(value) for key, value in params.items()})
    return env


def values(name, wire_scale=None, overrides=None):
    """Supply, temperature and scales of the corner: signoff's in its runs, else the table's,
    with any settings moved from it."""
    label = name
    name, moved = resolve(name, overrides)
    if wire_scale is not None:
        moved["wire_scale"] = wire_scale
    if os.environ.get("SIGNOFF_HEADER"):
        env = os.environ
        try:
            found = {"name": env.get("SIGNOFF_CORNER", name), "vdd": float(env["SIGNOFF_VDD"]),
                     "temp": float(env["SIGNOFF_TEMP"]),
                     "res_scale": float(env["SIGNOFF_RES_SCALE"]),
                     "cap_scale": float(env["SIGNOFF_CAP_SCALE"]),
                     "wire_scale": float(env["SIGNOFF_WIRE_SCALE"])}
        except KeyError as error:
            raise ValueError(f"signoff did not set {error.args[0]}") from error
    else:
        table = corners()
        if name not in table:
            raise ValueError(f"unknown corner {name!r}")
        corner = table[name]
        params = dict(corner.get("params", {}))
        found = {"name": label, "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
                 "res_scale": float(params["res_scale"]), "cap_scale": float(params["cap_scale"]),
                 "wire_scale": float(params["wire_scale"])}
    found.update({key: float(value) for key, value in moved.items()})
    return found


def bench_setup(name, folder, cells, wire_scale=None, overrides=None):
    """Run folder, corner header and leaf netlist: signoff's in its runs, else the corner table's.
    Settings moved from the corner follow its header."""
    if os.environ.get("SIGNOFF_HEADER"):
        _, moved = resolve(name, overrides)
        return (Path(os.environ["SIGNOFF_DIR"]),
                Path(os.environ["SIGNOFF_HEADER"]).read_text() + moved_lines(moved),
                Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    netlist = "".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in cells)
    return Path(folder) / name, header(name, wire_scale, overrides), netlist


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--dir", required=True, help="run folder for header.spice and .spiceinit")
    parser.add_argument("--wire-scale", type=float)
    args = parser.parse_args()
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(args.corner, args.wire_scale))
    (folder / ".spiceinit").write_text(spiceinit())
    print(folder / "header.spice")


if __name__ == "__main__":
    main()
