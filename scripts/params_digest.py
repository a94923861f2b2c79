#!/usr/bin/env python3
"""Typical parameter set of the logic bench, made from a tt characterisation with a digest of its sources."""
import argparse
import hashlib
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import model_params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
CORNER = "tt"
COMMAND = "make params"

# Everything the characterisation reads: every netlist, the decks it stages and the scripts it
# imports. A pattern must match at least one file and a plain name must exist.
SOURCES = [
    "spice/*.sp",
    "benches/char_ctrl_cap.sp", "benches/char_line.sp", "benches/char_preset.sp",
    "benches/char_pump.sp", "benches/char_slicer.sp", "benches/char_slicer_timing.sp",
    "benches/char_vco.sp", "benches/gear_timer.sp", "benches/lane_dac.sp", "benches/lane_op.sp",
    "benches/loop_delay.sp", "benches/standins.sp",
    "scripts/channel.py", "scripts/char_gear.py", "scripts/char_line.py", "scripts/char_loop.py",
    "scripts/characterise.py", "scripts/corner.py", "scripts/lane.py", "scripts/measure.py",
    "scripts/model_params.py",
]

DIGEST_TAG = "Source digest:"
FILE_TAG = "Source file:"


class DigestError(Exception):
    pass


def source_files(root=ROOT, sources=SOURCES):
    """The sources as sorted paths relative to root."""
    root = Path(root)
    found = set()
    for pattern in sources:
        if any(mark in pattern for mark in "*?["):
            matches = [path for path in root.glob(pattern) if path.is_file()]
            if not matches:
                raise DigestError(f"no file matches {pattern}")
            found.update(path.relative_to(root).as_posix() for path in matches)
        elif (root / pattern).is_file():
            found.add(pattern)
        else:
            raise DigestError(f"missing source {pattern}")
    return sorted(found)


def file_digests(root=ROOT, sources=SOURCES):
    root = Path(root)
    return {name: hashlib.sha256((root / name).read_bytes()).hexdigest()
            for name in source_files(root, sources)}


def combined(digests):
    """One digest over every file's name and digest, in name order."""
    text = "".join(f"{name} {digests[name]}\n" for name in sorted(digests))
    return hashlib.sha256(text.encode()).hexdigest()


def header_lines(digests):
    lines = [f"{DIGEST_TAG} {combined(digests)}"]
    lines += [f"{FILE_TAG} {name} {digests[name]}" for name in sorted(digests)]
    return lines


def recorded(path):
    """The combined digest and the per-file digests a parameter file's header holds."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DigestError(f"cannot read {path}: {error}") from error
    total, files = None, {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("#"):
            continue
        body = line[1:].strip()
        fields = body.split()
        if body.startswith(DIGEST_TAG):
            if len(fields) != 3 or total is not None:
                raise DigestError(f"{path}:{number}: garbled or repeated digest line")
            total = fields[2]
        elif body.startswith(FILE_TAG):
            if len(fields) != 4 or fields[2] in files:
                raise DigestError(f"{path}:{number}: garbled or repeated source line")
            files[fields[2]] = fields[3]
    if total is None or not files:
        raise DigestError(f"{path}: no source digest in its header")
    if combined(files) != total:
        raise DigestError(f"{path}: the source lines do not give the recorded digest")
    return total, files


def changes(path, root=ROOT, sources=SOURCES):
    """Sources whose digest differs from the one recorded in path, each with how it differs."""
    _, old = recorded(path)
    new = file_digests(root, sources)
    found = [f"{name} changed" for name in sorted(set(old) & set(new)) if old[name] != new[name]]
    found += [f"{name} added" for name in sorted(set(new) - set(old))]
    found += [f"{name} gone" for name in sorted(set(old) - set(new))]
    return sorted(found)


def checkout(root):
    try:
        result = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DigestError(f"cannot read the checkout's commit: {error}") from error
    return result.stdout.strip()


def write(out, params, digests, commit, folder):
    model_params.write(out, params, [
        f"Model parameters characterised on the schematic at {CORNER}, generated file.",
        f"Made by: {COMMAND} (scripts/params_digest.py, which runs scripts/characterise.py --corner {CORNER})",
        f"Checkout: {commit}, run folder {folder}",
        "The digest covers the netlists, decks and scripts the characterisation reads; "
        "tests/test_params_digest.py fails when they change.",
    ] + header_lines(digests))


def regenerate(folder, out, root=ROOT):
    """Characterise at tt into folder and write the set to out with the digest of its sources.
    The sources are read before and after, so that an edit during the run is caught."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    before = file_digests(root)
    commit = checkout(root)
    raw = folder / f"model_params_{CORNER}.txt"
    log = folder / f"characterise_{CORNER}.log"
    command = [sys.executable, str(Path(root) / "scripts" / "characterise.py"), "--corner", CORNER,
               "--dir", str(folder), "--params", str(raw)]
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=root).returncode
    if status != 0:
        raise DigestError(f"characterisation failed with status {status}, see {log}")
    after = file_digests(root)
    moved = sorted(name for name in set(before) | set(after) if before.get(name) != after.get(name))
    if moved:
        raise DigestError(f"sources changed during the run: {', '.join(moved)}")
    try:
        params = model_params.read(raw)
    except model_params.ParamsError as error:
        raise DigestError(str(error)) from error
    write(out, params, before, commit, folder)
    return before


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("regenerate", help="characterise and write the set")
    make.add_argument("--dir", required=True, help="run folder")
    make.add_argument("--out", default=str(PARAMS))
    check = commands.add_parser("check", help="compare the set's digest with the checkout's")
    check.add_argument("--params", default=str(PARAMS))
    args = parser.parse_args()
    try:
        if args.command == "regenerate":
            digests = regenerate(args.dir, args.out)
            print(f"{args.out}: {len(digests)} sources, digest {combined(digests)}")
            return 0
        found = changes(args.params)
    except (DigestError, OSError) as error:
        print(f"params_digest: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(line)
    print("stale" if found else "current")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
