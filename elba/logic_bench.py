"""Logic bench: elba_cal around the real-number model, and its reset test, in Icarus."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "elba_cal.sv", ROOT / "rtl" / "elba_model.sv"]

# testbench top, its file, and the figure that it gives the bench
TESTBENCHES = [
    ("elba_cal_logic_tb", ROOT / "benches" / "elba_cal_logic_tb.sv", "failures"),
    ("elba_cal_reset_tb", ROOT / "benches" / "elba_cal_reset_tb.sv", "unknown_outputs"),
]

TIMEOUT_S = 120


class BenchError(Exception):
    pass


def run(command, log, timeout):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{' '.join(command)} ran past {timeout} s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def figure(text, name, source):
    """The one value printed as 'name = N' once the run reached $finish."""
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{source}: expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def simulate(top, testbench, name, folder, sources=SOURCES):
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(testbench)] + [str(source) for source in sources],
        folder / f"{top}.compile.log", TIMEOUT_S)
    output = run(["vvp", "-n", str(image)], folder / f"{top}.log", TIMEOUT_S)
    return figure(output, name, folder / f"{top}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, help="folder for images and logs (default: $SIGNOFF_DIR, else a temporary one)")
    arguments = parser.parse_args(argv)

    folder = arguments.out or (pathlib.Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    with tempfile.TemporaryDirectory() as scratch:
        folder = folder or pathlib.Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        try:
            figures = [(name, simulate(top, testbench, name, folder)) for top, testbench, name in TESTBENCHES]
        except BenchError as error:
            print(f"logic bench failed: {error}", file=sys.stderr)
            return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
