#!/usr/bin/env python3
"""Core-minutes of simulation in signoff's run folders: each folder's span of file times, added up.

Every run is one ngspice process on one thread, so the span of a run folder is one core's time. Links are
left out, because their targets (the ctrl simulation, say) were written before the run began.
"""

import argparse
import sys
from pathlib import Path


class MinutesError(Exception):
    pass


def run_folders(root):
    """Folders under root that hold files directly: one per bench, corner and sample."""
    root = Path(root)
    if not root.is_dir():
        raise MinutesError(f"{root}: no such folder")
    folders = [folder for folder in [root, *root.rglob("*")] if folder.is_dir() and files(folder)]
    if not folders:
        raise MinutesError(f"{root}: no run folder")
    return folders


def files(folder):
    return [entry for entry in Path(folder).iterdir() if entry.is_file() and not entry.is_symlink()]


def span_minutes(folder):
    times = [entry.lstat().st_mtime for entry in files(folder)]
    return (max(times) - min(times)) / 60


def core_minutes(roots):
    spans = {}
    for root in roots:
        for folder in run_folders(root):
            spans[folder] = span_minutes(folder)
    return sum(spans.values()), spans


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+", help="signoff output folders, such as build/signoff/ronphase/spec")
    parser.add_argument("--list", action="store_true", help="print every run folder's minutes")
    options = parser.parse_args()
    try:
        total, spans = core_minutes(options.roots)
    except MinutesError as error:
        sys.exit(f"sim_minutes: {error}")
    if options.list:
        for folder, minutes in sorted(spans.items()):
            print(f"{minutes:8.2f}  {folder}")
    print(f"simulation core-minutes = {total:.1f}")


if __name__ == "__main__":
    main()
