# ngspice runner for the project's studies

import math
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from numbers import Real
from pathlib import Path

from ilistack.kit import kit_file

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TIMEOUT_SECONDS = 600

# One thread, the kit's compatibility mode, ten digits in printed figures
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"

# Fixed-width resistor subcircuits, such as sky130_fd_pr__res_xhigh_po_0p35, beside the continuous models
PASSIVE_SUBCIRCUITS = "../rescap/sky130_fd_pr__model__res.model.spice"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# Lines that void a run. ngspice often exits 0 after them.
FAILURE_PATTERNS = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"not available", re.IGNORECASE),
    re.compile(r"no such command", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"\bmeas\w*\b.*\bfailed\b", re.IGNORECASE),
    re.compile(r"unknown (subckt|model|parameter)", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
)


class SimulationError(RuntimeError):
    """A run that did not yield every figure it was asked for."""


def model_dir():
    """Return the kit's continuous model folder, checking that it exists."""
    return kit_file("libs.tech", "combined", "continuous", error=SimulationError, folder=True)


def model_header(corner="tt", mismatch=False, passives=False, diodes=False):
    """Return the include form of the kit's fet models at one corner.

    These are the lines of the kit's `.lib tt` section that the fets need.
    The global model file also reads the resistor and capacitor parameters,
    so their nominal sets are included too. With mismatch, every device
    instance draws its own threshold offset from the kit's coefficients.
    With passives, the resistor and capacitor models and the fixed-width
    resistor subcircuits follow, as in the kit's section. With diodes, the
    kit's diode subcircuits follow, the parasitic well diodes among them.
    """
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    folder = model_dir()
    files = [
        f"parameters_fet_{corner}.spice",
        "parameters_res_nom.spice",
        "parameters_cap_nom.spice",
        "models_global.spice",
        "models_fet.spice",
    ]
    if passives:
        files += ["models_resistors.spice", "models_capacitors.spice", PASSIVE_SUBCIRCUITS]
    if diodes:
        files.append("models_diodes.spice")
    lines = [f".param MC_MM_SWITCH={int(bool(mismatch))} MC_PR_SWITCH=0 corner_factor=1"
             " process_mc_factor=1 mismatch_factor=1"]
    for name in files:
        path = folder / name
        if not path.is_file():
            raise SimulationError(f"model file {path} does not exist")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def write_deck(run_dir, title, body, corner="tt", temperature=27.0, mismatch=False, seed=1, passives=False,
               diodes=False):
    """Write deck.spice and .spiceinit into run_dir and return the deck's path."""
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 1:
        raise SimulationError(f"seed must be a whole number of at least 1, not {seed!r}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    title = title.splitlines()[0] if title else "ilistack run"
    deck = (
        f"* {title}\n"
        f"{model_header(corner, mismatch, passives, diodes)}"
        f".option seed={seed}\n"
        f".temp {temperature:g}\n"
        f"{body.rstrip()}\n"
        ".end\n"
    )
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    path = run_dir / "deck.spice"
    path.write_text(deck)
    return path


def parse_figures(text, figures):
    """Return the named figures from ngspice output, raising on a missing or garbled one."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in figures:
            name, value = match.groups()
            try:
                number = float(value)
            except ValueError:
                raise SimulationError(f"figure {name} is not a number: {line.strip()!r}") from None
            if not math.isfinite(number):
                raise SimulationError(f"figure {name} is not finite: {line.strip()!r}")
            if name in found and found[name] != number:
                raise SimulationError(f"figure {name} is printed twice with different values")
            found[name] = number
    missing = [name for name in figures if name not in found]
    if missing:
        raise SimulationError(f"figure(s) missing from the output: {', '.join(missing)}")
    return found


def checked(output, names):
    """Return the named figures of a run, refusing a missing or garbled one."""
    if not isinstance(output, dict):
        raise SimulationError(f"the run gave {type(output).__name__}, not a table of figures")
    figures = {}
    for name in names:
        value = output.get(name)
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise SimulationError(f"figure {name} is missing or not a finite number: {value!r}")
        figures[name] = float(value)
    return figures


def check_output(text):
    """Raise on the first line of ngspice output that voids a run."""
    for line in text.splitlines():
        # Skip the echoed title, which may hold any word.
        if line.startswith("Circuit:"):
            continue
        for pattern in FAILURE_PATTERNS:
            if pattern.search(line):
                raise SimulationError(f"ngspice reported: {line.strip()}")


def run_deck(deck, figures, timeout=TIMEOUT_SECONDS, ngspice="ngspice"):
    """Run one deck in its own folder with ngspice -b and return its figures.

    The output goes to run.log beside the deck. A time-out is a failure.
    """
    deck = Path(deck)
    executable = shutil.which(ngspice)
    if executable is None:
        raise SimulationError(f"{ngspice} is not on the PATH")
    try:
        result = subprocess.run(
            [executable, "-b", deck.name],
            cwd=deck.parent,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish {deck} within {timeout} s") from None
    output = result.stdout + result.stderr
    (deck.parent / "run.log").write_text(output)
    if result.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-3:])
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}: {tail}")
    check_output(output)
    return parse_figures(result.stdout, figures)


def ngspice_version(ngspice="ngspice"):
    """Return the version that ngspice -v names, such as 45."""
    try:
        output = subprocess.run([ngspice, "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as failure:
        raise SimulationError(f"{ngspice} -v did not run: {failure}") from None
    match = re.search(r"ngspice-(\S+)", output)
    if match is None:
        raise SimulationError(f"{ngspice} -v names no version")
    return match.group(1)


def simulate(title, body, figures, run_dir=None, corner="tt", temperature=27.0,
             timeout=TIMEOUT_SECONDS, ngspice="ngspice", mismatch=False, seed=1, passives=False, diodes=False):
    """Write a deck from body, run it and return its figures.

    body holds the circuit and a .control block that prints each figure as
    'name = number'. Without run_dir, each call gets a fresh folder under /tmp.
    """
    if run_dir is None:
        run_dir = tempfile.mkdtemp(prefix="ilistack-spice-")
    deck = write_deck(run_dir, title, body, corner, temperature, mismatch, seed, passives, diodes)
    return run_deck(deck, figures, timeout, ngspice)


def echo_loop(prefix, vector):
    """Control lines that print a vector's length as prefix_count and each element as prefix_k."""
    return f"""let {prefix}_count = length({vector})
print {prefix}_count
let k = 0
while k < length({vector})
  let value = {vector}[k]
  echo {prefix}_$&k = $&value
  let k = k + 1
end"""


def records(figures, prefix, count):
    """Return a printed vector, refusing one whose length is not the expected count."""
    printed = figures[f"{prefix}_count"]
    if printed != count:
        raise SimulationError(f"the run printed {printed:g} points of {prefix}, not {count}")
    return [figures[f"{prefix}_{k}"] for k in range(count)]


def subcircuit(text, cell, error=ValueError):
    """Return the ports and the element lines of one subcircuit of a netlist.

    A missing subcircuit, a second one of the name, a continued line or a
    missing .ends raises error.
    """
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{cell}(\s|$)", line, re.I)]
    if len(heads) != 1:
        raise error(f"found {len(heads)} subcircuits {cell} in the netlist, not 1")
    ports = lines[heads[0]].split()[2:]
    body = []
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            return ports, body
        if words[0].startswith("+"):
            raise error(f"continued line in {cell}: {line.strip()!r}")
        body.append(line)
    raise error(f"the netlist's {cell} has no .ends")


def capacitor_element(line):
    """Nets and value in farads of one capacitor line of an extracted netlist."""
    parts = line.split()
    if len(parts) != 4:
        raise ValueError(f"unread capacitor line: {line.strip()!r}")
    try:
        value = float(parts[3])
    except ValueError:
        raise ValueError(f"unread capacitor value: {line.strip()!r}") from None
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"capacitor value out of range: {line.strip()!r}")
    return parts[1], parts[2], value


def net_capacitance(lines, net):
    """Capacitance in fF from net to each other node, summed over capacitor lines, by node.

    An unread line raises ValueError.
    """
    partners = {}
    for line in lines:
        first, second, farads = capacitor_element(line)
        if net not in (first, second) or first == second:
            continue
        other = second if first == net else first
        partners[other] = partners.get(other, 0.0) + farads * 1e15
    return dict(sorted(partners.items()))


def workers():
    """Cores this process may run on."""
    return max(1, len(os.sched_getaffinity(0)))


def run_parallel(function, runs, worker_count=None, reports=10):
    """Run function on every run in its own process and return the figures by key.

    function takes one run and returns its key and figures, and must be a
    module-level function so that the workers can find it. Progress is
    printed about reports times.
    """
    worker_count = worker_count or workers()
    results = {}
    report_every = max(1, len(runs) // reports)
    with ProcessPoolExecutor(max_workers=min(worker_count, len(runs))) as pool:
        futures = [pool.submit(function, run) for run in runs]
        for done, future in enumerate(as_completed(futures), 1):
            key, figures = future.result()
            results[key] = figures
            if done % report_every == 0 or done == len(runs):
                print(f"  {done} of {len(runs)} runs done", flush=True)
    return results
