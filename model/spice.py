"""Decks of the model's block simulations, run through the sign-off header and netlist."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

INIT_LINES = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa")

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class SpiceError(Exception):
    pass


def environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError("not run by signoff: " + ", ".join(missing) + " unset")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]


def subckts(text):
    return set(name.lower() for name in SUBCKT.findall(text))


def expand(path, provided, depth=0):
    """Lines of a project deck with its includes inlined.

    A file whose subcircuits all come with the netlist is left out, so the extracted opamp of the
    netlist is not replaced by its schematic."""
    if depth > 8:
        raise SpiceError(f"{path}: includes nest too deep")
    full = os.path.join(ROOT, path)
    try:
        with open(full) as handle:
            text = handle.read()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from error
    own = subckts(text)
    if own and own <= provided:
        return []
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.extend(expand(match.group(1), provided, depth + 1))
        else:
            lines.append(line)
    return lines


def build(source, workdir, title):
    """Writes a runnable deck for the project deck at source into workdir and returns its path."""
    header, netlist, _ = environment()
    with open(netlist) as handle:
        provided = subckts(handle.read())
    body = expand(source, provided)[1:]
    deck = [title, f".include {header}", f".include {netlist}", *body]
    name = os.path.join(workdir, os.path.basename(source))
    with open(name, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return name


def run(deck, workdir):
    """Runs ngspice on one thread in workdir; returns its output and fails on any error.

    No time limit is set here: signoff bounds the whole command."""
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("\n".join(INIT_LINES) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=workdir)
    log = os.path.splitext(deck)[0] + ".log"
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, env=env, capture_output=True, text=True)
    except OSError as error:
        raise SpiceError(f"cannot run ngspice: {error.strerror}") from error
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "failed" in lowered:
            raise SpiceError(f"{deck}: {line.strip()}")
    return result.stdout


def figures(output):
    """name = number lines of an ngspice run."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found
