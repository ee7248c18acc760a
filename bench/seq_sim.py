#!/usr/bin/env python3
"""Runs a sequencer bench in Icarus and passes its figures on."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = {
    "seq_bench": {
        "top": "seq_bench",
        "sources": ["rtl/menca_seq.sv", "model/menca_amp.sv", "model/menca.sv",
                    "bench/seq_bench.sv"],
        "figures": ["failures"],
        "must_be_zero": [],
    },
    # The reset test's row judges unknown outputs. Its first-frame code check has no row of its
    # own, so a failure there voids the run instead.
    "seq_reset": {
        "top": "seq_reset",
        "sources": ["rtl/menca_seq.sv", "bench/seq_reset.sv"],
        "figures": ["unknown_outputs", "failures"],
        "must_be_zero": ["failures"],
    },
}

# a run that goes on this long is stuck in a zero-delay loop
RUN_SECONDS = 900

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class BenchError(Exception):
    pass


def read_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not NUMBER.match(value):
            raise BenchError(f"garbled figure line: {line.strip()}")
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        figures[name] = float(value)

    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("no figure line for " + ", ".join(missing))
    return figures


def simulate(top, sources, folder):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"

    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{compiled.stderr.strip()}")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                             timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} ran past {RUN_SECONDS} s")
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp stopped {top} with exit code {run.returncode}:\n"
                         f"{run.stderr.strip()}")
    return run.stdout


def run_bench(bench, folder):
    output = simulate(bench["top"], bench["sources"], folder)
    sys.stdout.write(output)
    figures = read_figures(output, bench["figures"])
    for name in bench["must_be_zero"]:
        if figures[name] != 0:
            raise BenchError(f"{bench['top']} reports {name} {figures[name]:g}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compile and run a sequencer bench in Icarus.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="work folder, $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("no work folder: set SIGNOFF_DIR or give --dir")
        run_bench(BENCHES[args.bench], folder)
    except (BenchError, OSError) as error:
        print(f"seq_sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
