#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# testbench top, its sources and the figure that it prints
BENCHES = (
    ("sequencer_tb", ["rtl/stage_sequencer.sv", "model/stage_model.sv", "tb/sequencer_tb.sv"], "failures"),
    ("sequencer_reset_tb", ["rtl/stage_sequencer.sv", "tb/sequencer_reset_tb.sv"], "unknown_outputs"),
)


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The count printed once as 'name = N' on a line of its own."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise BenchError(f"{name} was not printed")
    if len(values) > 1:
        raise BenchError(f"{name} was printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name} is not a count: {values[0]!r}")
    return int(values[0])


def run_bench(top, sources, figure, work, root=ROOT):
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    log = work / f"{top}.log"

    compile_command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
    compile_command += [str(root / source) for source in sources]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{top} did not compile:\n{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    with log.open("a") as handle:
        handle.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"{top} stopped with exit code {simulated.returncode}:\n{simulated.stderr}")
    return read_figure(simulated.stdout, figure)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "tb")
    try:
        for top, sources, figure in BENCHES:
            value = run_bench(top, sources, figure, work)
            print(f"{figure} = {value}", flush=True)
    except (BenchError, OSError) as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
