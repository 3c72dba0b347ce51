"""Run each block's shortest bench at the crossings of the specification's
ranges and record what signoff prints in doc/crossings.rst."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

CONFIG = "crossings/crossings.toml"
CROSSINGS = ["ss_cold_high_vdd", "ff_hot_low_vdd", "ss_low_rc", "ff_high_rc"]
CORNERS = ["tt", "ss", "ff"]

# bench, the trim parameter that reaches its block (None: no trim)
BENCHES = [
    ("detector_ac", "trim_ota"),
    ("loop_stb", "trim_ota"),
    ("headroom", "trim_bq"),
    ("biquad_stb", "trim_bq"),
    ("comparator_delay", None),
]


def cases():
    for corner in CROSSINGS:
        for bench, trim in BENCHES:
            codes = [None] if trim is None else [1, 0, 3]
            for code in codes:
                at = [] if code is None else [f"{trim}={code}"]
                yield bench, corner, at
    for corner in CORNERS + CROSSINGS:
        yield "startup", corner, ["trim_ota=0", "trim_bq=0"]


def parse_output(text, bench):
    """Figures and row verdicts from the lines that signoff sim prints."""
    figures = []
    rows = []
    for line in text.splitlines():
        if line.startswith(bench + " ") and ": " in line:
            values = line.split(": ", 1)[1]
            for item in values.split(", "):
                name, equals, value = item.partition("=")
                if not equals or not NAME.fullmatch(name) or not value or " " in value:
                    raise ValueError(f"unparsed figure {item!r} in {line!r}")
                figures.append((name, value))
        elif line.startswith("row "):
            rows.append(line[4:].strip())
    if not figures:
        raise ValueError(f"no figures from {bench} in the output")
    return figures, rows


def sim_command(bench, corner, at, config=CONFIG, defines=(), out=None):
    command = ["signoff", "sim", config, bench, "--corner", corner]
    for setting in at:
        command += ["--at", setting]
    for define in defines:
        command += ["-D", define]
    if out:
        command += ["--out", str(out)]
    return command


def read_case(bench, command, result):
    """A case that printed its figures ran, whatever signoff's exit code; a
    missed row is in signoff's own row lines."""
    text = result.stdout + result.stderr
    try:
        figures, rows = parse_output(text, bench)
        error = ""
    except ValueError as problem:
        figures, rows, error = [], [], f"{problem}; exit code {result.returncode}"
    return " ".join(command), figures, rows, error


def run_case(bench, corner, at, config=CONFIG, defines=(), out=None):
    command = sim_command(bench, corner, at, config, defines, out)
    result = subprocess.run(command, capture_output=True, text=True)
    return read_case(bench, command, result)


def records_table(records):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Corner",
        "     - Settings",
        "     - Figures",
        "     - Rows",
    ]
    for bench, corner, at, (command, figures, rows, error) in records:
        shown = ", ".join(f"{name} = {value}" for name, value in figures) or "none"
        verdict = "; ".join(rows) or "no row"
        if error:
            verdict = f"did not run: {error}"
        lines += [
            f"   * - {bench}",
            f"     - {corner}",
            f"     - {' '.join(at) or 'code 01'}",
            f"     - {shown}",
            f"     - {verdict}",
        ]
    return lines


def commit_name():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True).stdout.strip() or "unknown"


def table(records, commit):
    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench at the crossings of the specification's ranges,",
        f"run by ``make crossings`` on commit {commit} (``signoff sim`` on",
        "crossings/crossings.toml, which adds these corners to the sign-off",
        "configuration), with the detector and OTA extracted from their layout and",
        "the other blocks schematic. Figures and row verdicts are as signoff printed",
        "them; a case that failed to run says so.",
        "",
        "=====================  ===================  ==========================",
        "crossing               corner               process, supply, temp, RC",
        "=====================  ===================  ==========================",
        "slow, cold, high VDD   ss_cold_high_vdd     ss, 1.98 V, 0 C, high",
        "fast, hot, low VDD     ff_hot_low_vdd       ff, 1.62 V, 70 C, low",
        "slow, low passives     ss_low_rc            ss, 1.62 V, 0 C, low",
        "fast, high passives    ff_high_rc           ff, 1.98 V, 70 C, high",
        "=====================  ===================  ==========================",
        "",
        "Trim codes 00 and 11 run beside the nominal 01 wherever the bench's block",
        "has trim, and ``startup`` runs at code 00 on both trims, since start-up",
        "rests on the boost alone.",
        "",
    ] + records_table(records)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biowur.crossings")
    parser.add_argument("--out", type=Path, default=Path("doc/crossings.rst"))
    args = parser.parse_args(argv)
    commit = commit_name()
    records = []
    for bench, corner, at in cases():
        record = run_case(bench, corner, at)
        print(bench, corner, " ".join(at), record[3] or "ran", flush=True)
        records.append((bench, corner, at, record))
    args.out.write_text(table(records, commit))
    failed = [r for r in records if r[3][3]]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
