"""The recorded check of the sensitivity bench's square law and time step:
benches/sens_check.sp at every corner, written to doc/sens_check.rst."""

import argparse
import sys
from pathlib import Path

import subprocess

from biowur.crossings import commit_name, read_case, records_table, sim_command

CORNERS = ["tt", "ss", "ff"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biowur.sens_check")
    parser.add_argument("--out", type=Path, default=Path("doc/sens_check.rst"))
    parser.add_argument("--corner", action="append", choices=CORNERS)
    args = parser.parse_args(argv)
    # the corners run side by side, one thread each, in folders of their own
    running = []
    for corner in args.corner or CORNERS:
        command = sim_command("sens", corner, [], config="signoff/biowur.toml",
                              defines=["sens_deck=sens_check"],
                              out=f"build/signoff/sens_check.{corner}")
        running.append((corner, command, subprocess.Popen(
            command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)))
    records = []
    for corner, command, process in running:
        stdout, stderr = process.communicate()
        result = subprocess.CompletedProcess(command, process.returncode, stdout, stderr)
        record = read_case("sens", command, result)
        print("sens_check", corner, record[3] or "ran", flush=True)
        records.append(("sens_check", corner, [], record))
    lines = [
        "Sensitivity solver check",
        "========================",
        "",
        f"Written by ``make sens-check`` on commit {commit_name()} (schematic",
        "netlists, ``signoff sim signoff/biowur.toml sens -D sens_deck=sens_check``).",
        "The deck shares benches/sens_setup.inc, and so every solver setting, with",
        "the sign-off deck benches/sens.sp. It runs the sign-off transient at",
        "-52 dBm, the same 6 dB higher (``slope`` must be 2 dB per dB within 0.1),",
        "and the same with every step at most half the mean step that the",
        "sign-off run takes while the carrier is on (``step_change_db`` must be",
        "under 0.1 dB in magnitude).",
        "",
    ] + records_table(records)
    args.out.write_text("\n".join(lines) + "\n")
    return 1 if any(r[3][3] for r in records) else 0


if __name__ == "__main__":
    sys.exit(main())
