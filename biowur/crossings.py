"""Run each block's shortest bench at the crossings of the specification's
ranges and record what signoff prints in doc/crossings.rst."""

import argparse
import re
import resource
import subprocess
import sys
import time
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


# the whole chain: bench, its crossings; each runs nominal and its mismatch samples
CHAIN = [
    ("decode_weak", ["ff_hot_low_vdd", "ff_high_rc", "ss_low_rc"]),
    ("decode_strong", ["ss_cold_high_vdd"]),
]
CHAIN_FIGURES = ["decoded", "wake_rise_us", "wake_fall_us", "bq_swing_mv"]
CHAIN_OUT = Path("build/crossings/chain")
CHAIN_HEADING = "Whole chain"
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


# settings that a bench takes at every case of this run; the headroom bench
# holds VREF at 0.70 V for its sign-off row and takes the ladder's VREF here
SETTINGS = {"headroom": ["vref_ladder=1"]}


def cases():
    for corner in CROSSINGS:
        for bench, trim in BENCHES:
            codes = [None] if trim is None else [1, 0, 3]
            for code in codes:
                at = [] if code is None else [f"{trim}={code}"]
                yield bench, corner, at + SETTINGS.get(bench, [])
    for corner in CORNERS:
        for code in [0, 3]:
            yield "headroom", corner, [f"trim_bq={code}"] + SETTINGS["headroom"]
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


def run_figures(log):
    """The deck's own echo lines in an ngspice log; the last value of a name wins."""
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def chain_runs(folder, bench, corners):
    """Each run of a bench under signoff's output folder: corner, sample (0 for
    nominal devices), figures and what was missing."""
    runs = []
    pattern = re.compile(r"^(%s)(?:_sample_(\d+))?$" % "|".join(map(re.escape, corners)))
    base = folder / "spec" / bench
    for run in sorted(base.iterdir()) if base.is_dir() else []:
        match = pattern.match(run.name)
        if not match:
            continue
        log = run / "run.log"
        figures = run_figures(log) if log.is_file() else {}
        missing = [name for name in CHAIN_FIGURES if name not in figures]
        runs.append((match.group(1), int(match.group(2) or 0), figures, missing))
    runs.sort(key=lambda item: (corners.index(item[0]), item[1]))
    return runs


def run_chain(out=CHAIN_OUT):
    records = []
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for bench, corners in CHAIN:
        folder = out / bench
        command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
                   "--out", str(folder)]
        print(" ".join(command), flush=True)
        result = subprocess.run(command, capture_output=True, text=True)
        rows = [line[4:].strip() for line in (result.stdout + result.stderr).splitlines()
                if line.startswith("row ")]
        runs = chain_runs(folder, bench, corners)
        error = ""
        if not runs:
            error = f"no run folders in {folder}; exit code {result.returncode}"
        for corner in corners:
            if not any(run[0] == corner for run in runs):
                error = error or f"no run at {corner}; exit code {result.returncode}"
        records.append((bench, " ".join(command), runs, rows, error))
        for corner, sample, figures, missing in runs:
            state = f"missing {', '.join(missing)}" if missing else "ran"
            print(bench, corner, f"sample {sample}" if sample else "nominal", state, flush=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return records, (time.monotonic() - start) / 60, cpu / 60


def chain_failed(records):
    return [r for r in records if r[4] or any(run[3] for run in r[2])]


def chain_section(records, commit, wall_minutes, cpu_minutes):
    count = sum(len(r[2]) for r in records)
    lines = [
        CHAIN_HEADING,
        "-" * len(CHAIN_HEADING),
        "",
        "The whole chain's RF transients (``decode_weak`` at -36 dBm with its four",
        "mismatch samples, ``decode_strong`` at -10 dBm with nominal devices), run by",
        f"``make crossings-chain`` on commit {commit} with the detector and OTA",
        "extracted from their layout and the other blocks schematic. Sample 0 is the",
        "nominal device set. The figures are the deck's own lines in each run's log.",
        f"The {count} runs took {wall_minutes:.0f} minutes of wall time and",
        f"{cpu_minutes:.0f} CPU minutes on two cores.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Corner",
        "     - Sample",
    ] + [f"     - {name}" for name in CHAIN_FIGURES]
    for bench, command, runs, rows, error in records:
        for corner, sample, figures, missing in runs:
            lines += [f"   * - {bench}", f"     - {corner}", f"     - {sample}"]
            lines += [f"     - {figures.get(name, 'none')}" for name in CHAIN_FIGURES]
    lines.append("")
    for bench, command, runs, rows, error in records:
        lines.append(f"``{command}``")
        lines.append("")
        if error:
            lines += [f"- did not run: {error}"]
        for corner, sample, figures, missing in runs:
            if missing:
                lines.append(f"- {corner} sample {sample} printed no {', '.join(missing)}")
        lines += [f"- {row}" for row in rows] or ["- no row"]
        lines.append("")
    return lines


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


def blocks_section(records, commit):
    lines = [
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
        "rests on the boost alone. ``headroom`` takes VREF from the bias block's",
        "ladder at the corner (``vref_ladder=1``), where its sign-off row holds",
        "VREF at 0.70 V, the highest the ladder gives at any corner. It also runs",
        "at codes 00 and 11 at the sign-off corners, whose row covers code 01 alone.",
        "",
    ] + records_table(records) + [""]
    return lines


def split_document(text):
    """The block part and the chain part of an existing document, each without
    the title; a part that is missing is empty."""
    lines = text.splitlines()
    body = lines[3:] if lines[:2] == ["Crossings", "========="] else []
    for index, line in enumerate(body):
        if line == CHAIN_HEADING and index + 1 < len(body) and set(body[index + 1]) == {"-"}:
            return body[:index], body[index:]
    return body, []


def document(blocks, chain):
    lines = ["Crossings", "=========", ""] + blocks + chain
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biowur.crossings")
    parser.add_argument("--out", type=Path, default=Path("doc/crossings.rst"))
    parser.add_argument("--part", choices=["all", "blocks", "chain"], default="all",
                        help="the part to run; the other keeps its recorded text")
    args = parser.parse_args(argv)
    commit = commit_name()
    kept_blocks, kept_chain = split_document(args.out.read_text()) if args.out.is_file() else ([], [])
    failed = False

    blocks = kept_blocks
    if args.part in ("all", "blocks"):
        records = []
        for bench, corner, at in cases():
            record = run_case(bench, corner, at)
            print(bench, corner, " ".join(at), record[3] or "ran", flush=True)
            records.append((bench, corner, at, record))
        blocks = blocks_section(records, commit)
        failed = failed or any(r[3][3] for r in records)

    chain = kept_chain
    if args.part in ("all", "chain"):
        records, wall_minutes, cpu_minutes = run_chain()
        print(f"chain: {wall_minutes:.1f} wall minutes, {cpu_minutes:.1f} CPU minutes", flush=True)
        chain = chain_section(records, commit, wall_minutes, cpu_minutes)
        failed = failed or bool(chain_failed(records))

    args.out.write_text(document(blocks, chain))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
