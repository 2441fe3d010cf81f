"""Sequencer benches in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# figures, top module, sources from the project root
# The reset test's failed checks add to the bench's, since both count under the one row.
BENCHES = [
    (["sequencer.failures"], "sequencer_tb",
     ["rtl/sequencer.sv", "model/purl_pair_model.sv", "benches/sequencer_tb.sv"]),
    (["sequencer.unknown_outputs", "sequencer.failures"], "sequencer_reset_tb",
     ["rtl/sequencer.sv", "benches/sequencer_reset_tb.sv"]),
]


class BenchError(Exception):
    pass


def figure(text, name):
    """The count on the one line 'name = N' of a simulation's output."""
    pattern = re.compile(r"\s*" + re.escape(name) + r"\s*=(.*)")
    values = [match.group(1).strip() for match in map(pattern.fullmatch, text.splitlines()) if match]
    if not values:
        raise BenchError(f"no line {name}")
    if len(values) > 1:
        raise BenchError(f"{len(values)} lines {name}")
    if not re.fullmatch(r"[0-9]+", values[0]):
        raise BenchError(f"{name} = {values[0]!r} is not a count")
    return int(values[0])


def result(name, returncode, text):
    """The figure of a finished simulation, which must have exited cleanly."""
    if returncode != 0:
        raise BenchError(f"simulation exited with {returncode}")
    return figure(text, name)


def totals(outcomes):
    """Each figure summed over the simulations that print it, or left out if one of them failed."""
    sums = {}
    failed = set()
    for names, counts in outcomes:
        for name in names:
            if counts is None:
                failed.add(name)
            else:
                sums[name] = sums.get(name, 0) + counts[name]
    return {name: value for name, value in sums.items() if name not in failed}


def run(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}") from error


def simulate(names, top, sources, folder):
    paths = [ROOT / source for source in sources]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError("missing " + ", ".join(missing))

    # Compile
    image = folder / f"{top}.vvp"
    print(f"sequencer: compiling {top}", file=sys.stderr)
    compiled = run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "benches"), "-s", top, "-o", str(image)]
                   + [str(path) for path in paths], folder)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited with {compiled.returncode}")

    # Simulate and keep the log
    print(f"sequencer: running {top}", file=sys.stderr)
    finished = run(["vvp", "-n", str(image)], folder)
    text = finished.stdout + finished.stderr
    (folder / f"{top}.log").write_text(text)
    for line in text.splitlines():
        if not line.strip().startswith(tuple(names)):
            print(f"  {line}", file=sys.stderr)
    return {name: result(name, finished.returncode, finished.stdout) for name in names}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    failed = False
    outcomes = []
    for names, top, sources in BENCHES:
        try:
            counts = simulate(names, top, sources, folder)
        except BenchError as error:
            print(f"sequencer: {top}: {error}", file=sys.stderr)
            failed = True
            counts = None
        else:
            print(f"sequencer: {top}: " + ", ".join(f"{name} {value}" for name, value in counts.items()),
                  file=sys.stderr)
        outcomes.append((names, counts))

    # Print under the figure's own name, the bench name being signoff's prefix
    for name, value in totals(outcomes).items():
        print(f"{name.split('.', 1)[1]} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
