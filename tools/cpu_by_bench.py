#!/usr/bin/env python3
"""CPU time of a CI run by bench, from samples of /proc.

watch polls every process twice a second until the process given by --pid ends, and keeps the
last CPU time (user plus system) seen for each, with the run folder that signoff gave it
(SIGNOFF_DIR) or else its working directory. sum adds these up by folder, so that the benches of
a run can be told apart. A process that lives less than a poll, or the last half second of one,
is missed, so the sum falls short of the whole run's time; the difference is printed as such.
"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
POLL = 0.5


def sample(pid):
    """(comm, cpu seconds, folder) of one process, or None once it has gone."""
    base = Path("/proc") / str(pid)
    try:
        stat = (base / "stat").read_text()
        environ = (base / "environ").read_bytes().split(b"\0")
        cwd = os.readlink(base / "cwd")
    except (FileNotFoundError, ProcessLookupError, PermissionError):
        return None
    comm = stat[stat.index("(") + 1:stat.rindex(")")]
    fields = stat[stat.rindex(")") + 2:].split()
    # utime, stime and starttime are fields 14, 15 and 22 of stat, 12, 13 and 20 after the command
    seconds = (int(fields[11]) + int(fields[12])) / TICK
    folder = next((entry[len(b"SIGNOFF_DIR="):].decode() for entry in environ if entry.startswith(b"SIGNOFF_DIR=")), cwd)
    return comm, seconds, folder, int(fields[19])


def watch(until, out):
    seen = {}
    while Path(f"/proc/{until}").exists():
        for entry in os.listdir("/proc"):
            if entry.isdigit() and int(entry) != os.getpid():
                found = sample(int(entry))
                if found:
                    seen[(int(entry), found[3])] = found[:3]
        time.sleep(POLL)
    with open(out, "w") as stream:
        for (pid, _), (comm, seconds, folder) in sorted(seen.items()):
            stream.write(json.dumps({"pid": pid, "comm": comm, "cpu_s": seconds, "folder": folder}) + "\n")


def group(folder, depth):
    """The part of a run folder that names its bench: the first depth parts below build/signoff/."""
    for base in ("/build/signoff/", "/build/"):
        if base in folder + "/":
            parts = (folder + "/").split(base, 1)[1].strip("/").split("/")
            return base.strip("/") + ": " + "/".join(parts[:depth])
    return "elsewhere"


def totals(records, depth):
    sums = {}
    for record in records:
        key = group(record["folder"], depth)
        sums[key] = sums.get(key, 0.0) + record["cpu_s"]
    return dict(sorted(sums.items(), key=lambda item: -item[1]))


def read(path):
    records = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            records.append({"folder": str(record["folder"]), "cpu_s": float(record["cpu_s"])})
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise SystemExit(f"{path}:{number}: not a sample ({error})")
    if not records:
        raise SystemExit(f"{path}: no samples")
    return records


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("watch")
    watching.add_argument("--pid", type=int, required=True, help="stop when this process ends")
    watching.add_argument("out")
    summing = commands.add_parser("sum")
    summing.add_argument("samples")
    summing.add_argument("--depth", type=int, default=3)
    summing.add_argument("--total-min", type=float, help="the run's own CPU minutes, to print what was missed")
    options = parser.parse_args()
    if options.command == "watch":
        watch(options.pid, options.out)
        return 0
    sums = totals(read(options.samples), options.depth)
    for key, seconds in sums.items():
        print(f"{seconds / 60:8.1f}  {key}")
    seen = sum(sums.values()) / 60
    print(f"{seen:8.1f}  seen in all")
    if options.total_min is not None:
        print(f"{options.total_min - seen:8.1f}  not seen (processes shorter than a poll)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
