#!/usr/bin/env python3
"""Bench wall times of a sign-off run

Reads the run folders under build/signoff/NAME/spec and prints, for each bench and corner, the time from the
deck or header being written to the last write of its log. Exits non-zero when no run folder is found.
"""

import pathlib
import sys


def main():
    report = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/nyacol/report.json")
    spec = report.parent / "spec"
    runs = sorted(folder for folder in spec.glob("*/*") if folder.is_dir())
    if not runs:
        print(f"bench times: no run folder under {spec}")
        return 1
    total = 0.0
    for folder in runs:
        starts = [path.stat().st_mtime for path in (folder / "run.sp", folder / "header.spice") if path.exists()]
        ends = [path.stat().st_mtime for path in folder.glob("*.log")]
        if not starts or not ends:
            print(f"bench times: {folder.parent.name} {folder.name}: no deck or log")
            continue
        seconds = max(ends) - min(starts)
        total += seconds
        print(f"bench times: {folder.parent.name} {folder.name}: {seconds:.0f} s")
    print(f"bench times: {total:.0f} s of simulation in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
