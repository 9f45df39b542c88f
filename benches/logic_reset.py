#!/usr/bin/env python3
"""Reset test of the loop logic

Compiles rtl/*.sv with tests/rtl/tb_logic_reset.sv in Icarus, runs it, and
counts the output bits of eurilo_logic, and the bits of reg_rdata at every
address, that are X or Z after the reset.  It also prints what every address
reads just after the reset.  The last line printed is
"reset_unknowns = N".  The script exits non-zero when the compile or the
run fails or a line of the testbench cannot be parsed.
"""

import argparse
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "tests" / "rtl"
TESTBENCH = BENCH_DIR / "tb_logic_reset.sv"

LINE = re.compile(
    r"^(?:INFO (?P<info>.+)"
    r"|UNKNOWN (?P<unknown_checkpoint>\w+) (?P<signal>[\w\[\]]+) (?P<bits>\d+)"
    r"|VALUE (?P<value_checkpoint>\w+) (?P<address>[0-9a-f]{2}) (?P<data>[0-9a-fxz]{4})"
    r"|CHECKPOINT (?P<checkpoint>\w+) unknowns=(?P<checkpoint_unknowns>\d+)"
    r"|SUMMARY unknowns=(?P<total>\d+))$"
)


class ResetOutputError(Exception):
    pass


def parse_reset_output(text):
    """Return the total of unknown bits, the bits per checkpoint and the values read."""
    checkpoints = {}
    reported = {}
    values = {}
    total = None
    for number, line in enumerate(text.splitlines(), start=1):
        if total is not None:
            raise ResetOutputError(f"line {number} after the summary: {line!r}")
        match = LINE.match(line)
        if match is None:
            raise ResetOutputError(f"line {number} not understood: {line!r}")
        if match["unknown_checkpoint"] is not None:
            name = match["unknown_checkpoint"]
            if name in checkpoints:
                raise ResetOutputError(f"line {number}: signal reported after checkpoint {name} closed")
            reported[name] = reported.get(name, 0) + int(match["bits"])
        elif match["value_checkpoint"] is not None:
            read = values.setdefault(match["value_checkpoint"], {})
            address = int(match["address"], 16)
            if address in read:
                raise ResetOutputError(f"line {number}: address {address:#04x} read twice")
            read[address] = match["data"]
        elif match["checkpoint"] is not None:
            name = match["checkpoint"]
            if name in checkpoints:
                raise ResetOutputError(f"line {number}: checkpoint {name} reported twice")
            checkpoints[name] = int(match["checkpoint_unknowns"])
            if checkpoints[name] != reported.get(name, 0):
                raise ResetOutputError(
                    f"checkpoint {name} counts {checkpoints[name]} unknown bits but lists {reported.get(name, 0)}")
        elif match["total"] is not None:
            total = int(match["total"])
    if total is None:
        raise ResetOutputError("no summary line, so the testbench did not finish")
    if not checkpoints:
        raise ResetOutputError("no checkpoint was reported")
    if total != sum(checkpoints.values()):
        raise ResetOutputError(f"summary {total} disagrees with the checkpoints {checkpoints}")
    return total, checkpoints, values


def run(rtl_dir, work_dir):
    """Compile and run the testbench, print progress and return the total."""
    sources = sorted(rtl_dir.glob("*.sv"))
    if not sources:
        raise ResetOutputError(f"no SystemVerilog sources in {rtl_dir}")
    image = work_dir / "tb_logic_reset.vvp"
    print(f"compiling {TESTBENCH.name} with {len(sources)} files from {rtl_dir}", flush=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(BENCH_DIR), "-o", str(image), str(TESTBENCH)]
        + [str(path) for path in sources],
        capture_output=True, text=True,
    )
    if compiled.returncode != 0:
        sys.stdout.write(compiled.stdout + compiled.stderr)
        raise ResetOutputError(f"iverilog exited with {compiled.returncode}")
    print("running the reset testbench", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise ResetOutputError(f"vvp exited with {result.returncode}")
    if result.stderr:
        sys.stdout.write(result.stderr)
        raise ResetOutputError("the simulator wrote to stderr")
    total, checkpoints, values = parse_reset_output(result.stdout)
    for line in result.stdout.splitlines():
        if line.startswith("UNKNOWN"):
            print(line)
    for address, data in sorted(values.get("released_no_fb", {}).items()):
        print(f"after reset 0x{address:02X} reads 0x{data.upper()}")
    for name, count in checkpoints.items():
        print(f"checkpoint {name}: {count} unknown bits")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl-dir", type=pathlib.Path, default=ROOT / "rtl",
                        help="folder of the RTL sources (default: rtl/ of this project)")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="logic_reset_") as work:
            total = run(args.rtl_dir.resolve(), pathlib.Path(work))
    except (ResetOutputError, OSError, subprocess.SubprocessError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
