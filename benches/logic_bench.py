"""Logic bench: the Verilator testbench around the analog model, the Icarus reset test,
and the d_cosim library run in a small ngspice deck.

Prints failures = N (checks that failed in tb/logic_tb.sv),
unknown_outputs = N (output bits unknown after reset, tb/reset_tb.sv) and
misses = N (band checks of the testbench's listed misses, which gate nothing). It
exits 2 when it can't measure them (a tool missing, a build or run failing,
an output it can't read). Failed checks are carried by the figures, because
sign-off voids the figures of a command that exits non-zero; --strict also
exits 1 when either figure is not zero, for use from make.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILE_LIST = ROOT / "rtl" / "rungyro_logic.f"
TOOLS = ("verilator", "iverilog", "vvp", "ngspice")
VLNGGEN = Path("/usr/local/share/ngspice/scripts/vlnggen")
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")
DECK_VALUE = re.compile(r"^(\w+)\s+=\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$")

# what tb/cosim_check.cir must end with: fb_clk steady at the target
COSIM_EXPECTED = {
    "band_start": 8, "band_end": 0, "trim_end": 9, "m_end": 10, "lock_end": 1, "done_end": 1,
    "fail_end": 0, "hold_end": 0, "en_end": 1,
}


class BenchError(Exception):
    pass


def rtl_files(file_list=FILE_LIST):
    """The RTL sources in compile order, package first."""
    names = [line.strip() for line in Path(file_list).read_text().splitlines() if line.strip()]
    if not names:
        raise BenchError(f"{file_list} lists no sources")
    paths = [ROOT / name for name in names]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise BenchError("missing sources: " + ", ".join(missing))
    return paths


def figures(text):
    """Every 'name = number' line of a run's output, as a dict; a name twice is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.group(1), float(match.group(2))
            if name in found:
                raise BenchError(f"figure {name} printed twice")
            found[name] = value
    return found


def testbench_result(text):
    """failures, misses and lock times of the Verilator testbench; each count must agree with its lines."""
    values = figures(text)
    if "failures" not in values or "checks" not in values or "misses" not in values:
        raise BenchError("testbench ended without its failures, misses and checks lines")
    if values["checks"] <= 0:
        raise BenchError("testbench made no checks")
    failed_lines = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if failed_lines != values["failures"]:
        raise BenchError(f"testbench printed {failed_lines} FAIL lines against failures = {values['failures']:g}")
    missed_lines = sum(1 for line in text.splitlines() if line.startswith("MISS "))
    if missed_lines != values["misses"]:
        raise BenchError(f"testbench printed {missed_lines} MISS lines against misses = {values['misses']:g}")
    lock_times = {name: value for name, value in values.items() if name.startswith("lock_us_")}
    return int(values["failures"]), int(values["misses"]), lock_times


def reset_result(text):
    """unknown_outputs of the Icarus reset test."""
    values = figures(text)
    if "unknown_outputs" not in values:
        raise BenchError("reset test ended without its unknown_outputs line")
    return int(values["unknown_outputs"])


def cosim_result(text):
    """FAIL lines for every value of the d_cosim deck that is missing or not as expected."""
    values = {}
    for line in text.splitlines():
        match = DECK_VALUE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if "lock_time" not in values:
        return ["FAIL cosim: lock_time not measured"]
    failed = []
    for name, expected in COSIM_EXPECTED.items():
        if name not in values:
            failed.append(f"FAIL cosim: {name} not printed")
        elif values[name] != expected:
            failed.append(f"FAIL cosim: {name} = {values[name]:g}, expected {expected}")
    return failed


def run(command, cwd, log):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{command[0]} exited {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="build and run folder (default: $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a check failed")
    args = parser.parse_args(argv)

    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError("missing tools: " + ", ".join(missing))
        sources = [str(p) for p in rtl_files()]
        # each run builds from the sources, so nothing is carried over
        if not VLNGGEN.is_file():
            raise BenchError(f"missing {VLNGGEN}")
        for sub in ("verilator", "icarus", "cosim"):
            shutil.rmtree(folder / sub, ignore_errors=True)
            (folder / sub).mkdir(parents=True)

        # Verilator testbench; -O0 keeps the C++ build near half a minute
        run(["verilator", "--binary", "--timing", "-sv", "--timescale", "1ps/1ps",
             "-Wno-fatal", "-Wno-ZERODLY", "--top-module", "logic_tb",
             "--Mdir", str(folder / "verilator"), "-o", "logic_tb", "-j", "1",
             "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
             *sources, str(ROOT / "tb" / "analog_model.sv"), str(ROOT / "tb" / "logic_tb.sv")],
            ROOT, folder / "verilator_build.log")
        text = run([str(folder / "verilator" / "logic_tb")], ROOT, folder / "logic_tb.log")
        failures, misses, lock_times = testbench_result(text)
        for line in text.splitlines():
            if line.startswith(("FAIL ", "MISS ", "case ")):
                print(line)

        # Icarus reset test
        run(["iverilog", "-g2012", "-o", str(folder / "icarus" / "reset_tb.vvp"),
             *sources, str(ROOT / "tb" / "reset_tb.sv")], ROOT, folder / "icarus_build.log")
        text = run(["vvp", "-n", str(folder / "icarus" / "reset_tb.vvp")], ROOT, folder / "reset_tb.log")
        unknown = reset_result(text)
        for line in text.splitlines():
            if line.startswith("unknown output"):
                print(line)

        # d_cosim library of the wrapper, and its check deck
        run(["ngspice", "--", str(VLNGGEN), "-sv", "--top-module", "rungyro_cosim",
             str(ROOT / "rtl" / "rungyro_cosim.v"), *sources],
            folder / "cosim", folder / "vlnggen.log")
        if not (folder / "cosim" / "rungyro_cosim.so").is_file():
            raise BenchError(f"vlnggen wrote no library (log {folder / 'vlnggen.log'})")
        text = run(["ngspice", "-b", str(ROOT / "tb" / "cosim_check.cir")],
                   folder / "cosim", folder / "cosim_check.log")
        cosim_failed = cosim_result(text)
        for line in cosim_failed:
            print(line)
        failures += len(cosim_failed)
    except (BenchError, OSError) as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 2

    for name, value in sorted(lock_times.items()):
        print(f"{name} = {value:.3f}")
    if lock_times:
        print(f"lock_us_max = {max(lock_times.values()):.3f}")
    print(f"failures = {failures}")
    print(f"misses = {misses}")
    print(f"unknown_outputs = {unknown}")
    if args.strict and (failures or unknown):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
