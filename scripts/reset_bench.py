#!/usr/bin/env python3
"""Reset test of the logic in Icarus Verilog: output bits unknown after reset."""
import argparse
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import corner as corners  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = Path("tb") / "reset_tb.sv"
LIMIT_S = 300


class ResetBenchError(RuntimeError):
    pass


def parse(log):
    """The count from the bench's one unknown_outputs line."""
    found = re.findall(r"(?m)^unknown_outputs = (.*)$", log)
    if len(found) != 1:
        raise ResetBenchError(f"expected one unknown_outputs line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise ResetBenchError(f"garbled count {found[0]!r}")
    return int(found[0])


def run(folder, root=ROOT):
    """Compile the bench with every file of rtl/ and run it in folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    root = Path(root).resolve()
    sources = sorted((root / "rtl").glob("*.sv"))
    if not sources:
        raise ResetBenchError(f"no SystemVerilog under {root / 'rtl'}")
    image = folder / "reset_tb.vvp"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(root / BENCH)]
                                  + [str(path) for path in sources],
                                  capture_output=True, text=True, timeout=LIMIT_S)
    except FileNotFoundError as error:
        raise ResetBenchError("iverilog not found") from error
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ResetBenchError(f"iverilog failed:\n{compiled.stderr.strip()}")
    try:
        simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                   timeout=LIMIT_S, cwd=folder)
    except FileNotFoundError as error:
        raise ResetBenchError("vvp not found") from error
    (folder / "reset_tb.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetBenchError(f"vvp exited with {simulated.returncode}")
    return parse(simulated.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--root", default=str(ROOT), help="tree holding rtl/ and tb/")
    args = parser.parse_args()
    if not args.dir:
        print("reset_bench: no run folder (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    started = clock.monotonic()
    try:
        count = run(Path(args.dir) / "reset", args.root)
    except (ResetBenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset_bench: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    corners.print_bench_times(started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
