# Output capacitance of the extracted Nauta OTA

import argparse
import json
import re
import subprocess
import sys
import textwrap
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ilistack import build, capacitance, cells  # noqa: E402
from ilistack.capacitance import CapacitanceError  # noqa: E402
from ilistack.record import commit, table, tool_version  # noqa: E402
from ilistack.spice import SimulationError, ngspice_version, run_deck, write_deck  # noqa: E402

RUN = Path("build/study/ota_capacitance")
REPORT = ROOT / "study" / "ota_capacitance.md"
RESULT = ROOT / "study" / "ota_capacitance.json"
COMMAND = "python3 study/ota_capacitance.py"
CONFIG = "signoff/nauta_ota.toml"
BENCH = ROOT / "build" / "benches" / "op.spice"
BUILT_CELLS = ("nauta_ota", "inverter_pair", "inverter_nmatrix", "inverter_pmatrix", "mim_load")
STEP_TIMEOUT = 600

CORNER = "tt"
TEMPERATURE = 27.0
VDD = 0.3
OUTPUTS = ("outn", "outp")
SELF_BIASED = {"outn": "Inv4", "outp": "Inv5"}

# AC frequencies
# 1 kHz lies in the integrator's band, about a decade under its unity-gain
# frequency, and there the quadrature current is 7% of the in-phase current
# of the self-biased inverter's 3 uS. The second run at 10 kHz shows that
# the quasi-static models give the same capacitance.
FREQUENCY = 1e3
CHECK_FREQUENCY = 1e4

WRAP = 110


class StudyError(RuntimeError):
    """A step of the study that did not run or gave no figure."""


def step(command, what):
    print(f"run      {' '.join(command)}", flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=STEP_TIMEOUT)
    except FileNotFoundError:
        raise StudyError(f"{command[0]} is not on the PATH, so {what} cannot run") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{what} did not finish within {STEP_TIMEOUT} s") from None
    if done.returncode != 0:
        tail = " | ".join((done.stdout + done.stderr).strip().splitlines()[-3:])
        raise StudyError(f"{what} exited with {done.returncode}: {tail}")


def build_and_extract(run_dir):
    """Build the OTA's layout and netlists under build/, extract it with signoff, and return the netlist's path."""
    run_dir = Path(run_dir)
    step([sys.executable, "-m", "ilistack.build", *BUILT_CELLS], "the layout build")
    step(["bash", "xschem/netlist.sh"], "the schematic netlists")
    return build.run_extract(CONFIG, ["nauta_ota"], run_dir, jobs=2, error=StudyError)["nauta_ota"]


# Testbench

def bench_lines(text, ports):
    """The OTA instance and the sources of the op testbench, and the node of each OTA port."""
    lines = []
    for line in text.splitlines():
        if line.startswith("****") or line.strip().lower().startswith((".control", ".subckt")):
            break
        if line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    instances = [line for line in lines if line.split()[0].lower() == "xdut"]
    if len(instances) != 1 or instances[0].split()[-1] != capacitance.CELL:
        raise StudyError(f"the op testbench holds {instances}, not one xdut of {capacitance.CELL}")
    nodes = instances[0].split()[1:-1]
    if len(nodes) != len(ports):
        raise StudyError(f"the op testbench's xdut has {len(nodes)} nodes for the {len(ports)} ports {' '.join(ports)}")
    sources = [line for line in lines if line[0].upper() == "V"]
    driven = {line.split()[1] for line in sources}
    free = [port for port, node in zip(ports, nodes) if port not in OUTPUTS and node != "0" and node not in driven]
    others = [line for line in lines if line not in instances and line not in sources]
    if free or others:
        raise StudyError(f"the op testbench leaves {free} undriven or holds {others}")
    return instances + sources, dict(zip(ports, nodes))


def op_body(netlist, bench, control):
    return "\n".join([f".include {Path(netlist).resolve()}", f".param vdd={VDD:g}", *bench, control])


def operating_point(netlist, bench, run_dir):
    """Output voltages of the OTA with its outputs free."""
    control = "\n".join([".control", "op", *(f"let output_{net} = v({net})" for net in OUTPUTS),
                         "print " + " ".join(f"output_{net}" for net in OUTPUTS), ".endc"])
    deck = write_deck(run_dir, "nauta_ota operating point, outputs free", op_body(netlist, bench, control),
                      CORNER, TEMPERATURE, passives=True)
    figures = run_deck(deck, [f"output_{net}" for net in OUTPUTS])
    return {net: figures[f"output_{net}"] for net in OUTPUTS}


def output_capacitance(netlist, bench, outputs, driven, run_dir):
    """Capacitance in fF of one held output at both frequencies, and each held source's DC current."""
    holds = [f"Vhold_{net} {net} 0 dc {outputs[net]!r} ac {1 if net == driven else 0}" for net in OUTPUTS]
    control = [".control", "op", *(f"let held_{net} = i(vhold_{net})" for net in OUTPUTS),
               "print " + " ".join(f"held_{net}" for net in OUTPUTS)]
    for name, frequency in (("low", FREQUENCY), ("high", CHECK_FREQUENCY)):
        control += [f"ac lin 1 {frequency:g} {frequency:g}", f"let quadrature_{name} = imag(i(vhold_{driven}))",
                    f"print quadrature_{name}"]
    body = op_body(netlist, bench, "\n".join(holds + control + [".endc"]))
    deck = write_deck(run_dir, f"nauta_ota capacitance of {driven}", body, CORNER, TEMPERATURE, passives=True)
    figures = run_deck(deck, [*(f"held_{net}" for net in OUTPUTS), "quadrature_low", "quadrature_high"])
    return {"low": capacitance.quadrature_ff(figures["quadrature_low"], FREQUENCY),
            "high": capacitance.quadrature_ff(figures["quadrature_high"], CHECK_FREQUENCY),
            "held": {net: figures[f"held_{net}"] for net in OUTPUTS}}


def transcapacitance(units, nodes, sources, voltage, run_dir):
    """Cgd + Cdg in fF of one unit of each model, gate and drain at the output's voltage.

    One copy takes the AC on its gate and gives Cdg from its drain current,
    the other takes it on its drain and gives Cgd from its gate current.
    """
    lines, control = [], [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    labels = {}
    for model, entry in units.items():
        label = re.search(r"__([np]fet)", model).group(1)
        labels[model] = label
        words = entry["unit"].split()
        terminals = [nodes.get(word, word) for word in words[:4]]
        for copy, ac_gate in (("a", 1), ("b", 0)):
            gate, drain = f"g{copy}_{label}", f"d{copy}_{label}"
            named = [drain if word == "d" else gate if word == "g" else word for word in terminals]
            lines += [f"X{copy}_{label} {' '.join(named)} {' '.join(words[4:])}",
                      f"Vg{copy}_{label} {gate} 0 dc {voltage!r} ac {ac_gate}",
                      f"Vd{copy}_{label} {drain} 0 dc {voltage!r} ac {1 - ac_gate}"]
        control += [f"let cdg_{label} = imag(i(vda_{label})) / (2 * pi * {FREQUENCY:g})",
                    f"let cgd_{label} = imag(i(vgb_{label})) / (2 * pi * {FREQUENCY:g})",
                    f"print cdg_{label} cgd_{label}"]
    body = "\n".join([f".param vdd={VDD:g}", *sources, *lines, *control, ".endc"])
    deck = write_deck(run_dir, "self-biased units' transcapacitance", body, CORNER, TEMPERATURE, passives=True)
    figures = run_deck(deck, [f"{name}_{label}" for label in labels.values() for name in ("cdg", "cgd")])
    return {model: {name: figures[f"{name}_{label}"] * 1e15 for name in ("cdg", "cgd")}
            for model, label in labels.items()}


# Study

def measure(run_dir, netlist=None):
    """Build and extract the OTA unless given its netlist, run it, and return the saved figures."""
    run_dir = Path(run_dir)
    if netlist is None:
        print(f"build    {', '.join(BUILT_CELLS)} and extract nauta_ota into {run_dir}", flush=True)
        netlist = build_and_extract(run_dir)
    text = capacitance.read_netlist(netlist)
    ports, _ = capacitance.subcircuit(text)
    if not BENCH.is_file():
        raise StudyError(f"{BENCH.relative_to(ROOT)} does not exist; run make netlist first")
    bench, nodes = bench_lines(BENCH.read_text(), ports)
    sources = [line for line in bench if line[0].upper() == "V"]
    load, devices = capacitance.load_ff(), capacitance.device_ff()

    print("ngspice  operating point with the outputs free", flush=True)
    voltages = operating_point(netlist, bench, run_dir / "op")
    print("         " + ", ".join(f"{net} {1000 * volts:.4f} mV" for net, volts in voltages.items()), flush=True)

    outputs = {}
    for net in OUTPUTS:
        print(f"ngspice  {net} held with AC 1 at {FREQUENCY:g} and {CHECK_FREQUENCY:g} Hz", flush=True)
        total = output_capacitance(netlist, bench, voltages, net, run_dir / f"ac_{net}")
        units = capacitance.diode_units(text, net)
        print(f"ngspice  {SELF_BIASED[net]}'s units at {1000 * voltages[net]:.4f} mV", flush=True)
        unit = transcapacitance(units, nodes, sources, voltages[net], run_dir / f"unit_{net}")
        wiring = capacitance.wiring_partners(text, net)
        outputs[net] = {"voltage": voltages[net], "wiring": wiring, "mim_units": capacitance.mim_units(text, net),
                        "load_ff": load, "devices_ff": devices, "total_ff": total["low"],
                        "total_check_ff": total["high"], "held_a": total["held"], "units": units,
                        "unit_ff": unit}
        print(f"measure  {net}: wiring {sum(wiring.values()):.1f} fF, total {total['low']:.1f} fF"
              f" ({total['high']:.1f} fF at {CHECK_FREQUENCY:g} Hz)", flush=True)
    return {"sources": sources, "outputs": outputs}


def hold(saved):
    """Hold the saved figures to the bounds and return each output's hand figures and ratios."""
    held = {}
    for net in OUTPUTS:
        figures = saved["outputs"][net]
        wiring = sum(figures["wiring"].values())
        hand = capacitance.hand_ff(figures["load_ff"], figures["devices_ff"], wiring)
        capacitance.check_load_units(figures["mim_units"], cells.MIM_LOAD)
        capacitance.frequency_agreement(figures["total_ff"], figures["total_check_ff"])
        for current in figures["held_a"].values():
            capacitance.held_current(current)
        units = {model: entry["cgd"] + entry["cdg"] for model, entry in figures["unit_ff"].items()}
        shortfall = capacitance.shortfall_ff(figures["units"], units)
        held[net] = {
            "wiring": wiring, "hand": hand, "shortfall": shortfall, "corrected": hand - shortfall,
            "ratio": capacitance.capacitance_ratio(figures["total_ff"], hand),
            "corrected_ratio": capacitance.capacitance_ratio(figures["total_ff"], hand - shortfall,
                                                             capacitance.CORRECTED_BOUNDS),
        }
        print(f"hold     {net}: {figures['total_ff']:.1f} fF against {hand:.1f} fF by hand, ratio"
              f" {held[net]['ratio']:.4f}; less {shortfall:.1f} fF of {SELF_BIASED[net]}, ratio"
              f" {held[net]['corrected_ratio']:.4f}", flush=True)
    return held


# Report

def _fill(text):
    return text if text.startswith(("#", "|")) else textwrap.fill(text, WRAP, break_on_hyphens=False)


def render(saved):
    """The report, from the saved figures alone."""
    run, outputs = saved["run"], saved["outputs"]
    held = hold(saved)
    first, second = (outputs[net] for net in OUTPUTS)
    low, high = capacitance.RATIO_BOUNDS
    tight_low, tight_high = capacitance.CORRECTED_BOUNDS

    def pf(value):
        return f"{value / 1000:.3f}"

    def difference(key_first, key_second):
        change = key_first - key_second
        return f"{change:+.1f} fF ({100 * change / ((key_first + key_second) / 2):+.2f}%)"

    results = [
        ["Wiring, Magic's `Cw` on the net"] + [pf(held[net]["wiring"]) for net in OUTPUTS]
        + [difference(held["outn"]["wiring"], held["outp"]["wiring"])],
        ["Load, the kit's model of `mim_load`"] + [pf(outputs[net]["load_ff"]) for net in OUTPUTS] + [""],
        ["Devices, two gates and three drains"] + [pf(outputs[net]["devices_ff"]) for net in OUTPUTS] + [""],
        ["Hand sum"] + [pf(held[net]["hand"]) for net in OUTPUTS]
        + [difference(held["outn"]["hand"], held["outp"]["hand"])],
        [f"Simulated total at {FREQUENCY / 1e3:g} kHz"] + [pf(outputs[net]["total_ff"]) for net in OUTPUTS]
        + [difference(first["total_ff"], second["total_ff"])],
        [f"Simulated total at {CHECK_FREQUENCY / 1e3:g} kHz"] + [pf(outputs[net]["total_check_ff"])
                                                                for net in OUTPUTS] + [""],
        ["Simulated total / hand sum"] + [f"{held[net]['ratio']:.4f}" for net in OUTPUTS] + [""],
        ["Self-biased inverter's Cgd + Cdg"] + [pf(held[net]["shortfall"]) for net in OUTPUTS] + [""],
        ["Simulated total / (hand sum less Cgd + Cdg)"] + [f"{held[net]['corrected_ratio']:.4f}"
                                                          for net in OUTPUTS] + [""],
    ]
    mirror = {"outn": "outp", "outp": "outn", "inp": "inn", "inn": "inp"}
    partners = sorted(set(first["wiring"]) | {mirror.get(net, net) for net in second["wiring"]})
    wiring = [[f"`{net}`", f"{first['wiring'].get(net, 0.0):.1f}", f"`{mirror.get(net, net)}`",
               f"{second['wiring'].get(mirror.get(net, net), 0.0):.1f}"] for net in partners]
    units = []
    for net in OUTPUTS:
        for model, entry in outputs[net]["units"].items():
            unit = outputs[net]["unit_ff"][model]
            units.append([f"`{net}`", SELF_BIASED[net], f"`{model}`", f"{entry['count']}", f"{unit['cgd']:.3f}",
                          f"{unit['cdg']:.3f}", f"{entry['count'] * (unit['cgd'] + unit['cdg']) / 1000:.3f}"])
    difference_ff = first["total_ff"] - second["total_ff"]
    wiring_difference = held["outn"]["wiring"] - held["outp"]["wiring"]
    inputs_difference = (first["wiring"].get("inn", 0) + first["wiring"].get("inp", 0)
                         - second["wiring"].get("inn", 0) - second["wiring"].get("inp", 0))
    spread = max(abs(first["total_ff"] / first["total_check_ff"] - 1),
                 abs(second["total_ff"] / second["total_check_ff"] - 1))
    held_most = max(abs(current) for net in OUTPUTS for current in outputs[net]["held_a"].values())
    wiring_share = max(held[net]["wiring"] / held[net]["hand"] for net in OUTPUTS)
    residual = max(abs(held[net]["corrected_ratio"] - 1) for net in OUTPUTS)
    sources = [[f"`{line.split()[0]}`", f"`{line.split()[1]}`", f"`{' '.join(line.split()[3:])}`"]
               for line in saved["sources"]]
    runs = [
        ["Command", f"`{run['command']}`"],
        ["Date", run["date"]],
        ["Commit", run["commit"]],
        ["Build", f"`python3 -m ilistack.build {' '.join(BUILT_CELLS)}` and `bash xschem/netlist.sh`"],
        ["Extraction", f"`signoff extract {CONFIG} nauta_ota` ({run['signoff']})"],
        ["Simulator", f"ngspice-{run['ngspice']}, {CORNER}, {TEMPERATURE:g} C, include form of the model header with"
                      " the kit's capacitor models, one thread"],
        ["Sizing figures", f"`study/sizing.json`, run {run['sizing']}"],
        ["Load figure", "`study/mim_capacitance.md`, table of measured capacitance, column Model (fF)"],
    ]

    paragraphs = [
        "# Output capacitance of the extracted Nauta OTA",
        f"This file is generated by `{run['command']}`, run from the repository's root, from the figures it saves in"
        " `study/ota_capacitance.json`. Change the script and run it again rather than edit this file, or write"
        f" the report again from the saved figures with `{COMMAND} --report-only`.",
        f"Every figure here comes from one run: `{run['command']}` on {run['date']} at commit {run['commit']}.",
        "## What is measured",
        "Each output of the OTA carries its 10 pF load, the drains of three inverters, the gates of two and the"
        " wiring that joins them. The study builds the OTA, extracts it with `signoff extract` and runs the flat"
        f" extracted netlist in ngspice at {CORNER} and {TEMPERATURE:g} C, with vdd = {VDD:g} V and the sources of"
        " the op testbench `xschem/op.sch` as `make netlist` writes them.",
        table(["Source", "Node", "Value"], sources),
        "A first run finds the outputs' voltages with the outputs free, as the op testbench does. Then both outputs"
        " are held by sources at those voltages, one of them with 1 V of AC, and the capacitance of that output is"
        " -imag(i) / (2 pi f) of its source's current. The other output and every other net are then at AC"
        " ground.",
        f"The outputs settle at {1000 * first['voltage']:.4f} mV (`outn`) and {1000 * second['voltage']:.4f} mV"
        f" (`outp`). Held there, no source carries more than {held_most:.2g} A of DC current, within the"
        f" {capacitance.HELD_CURRENT_LIMIT:g} A that the study allows. Each output holds the {cells.MIM_LOAD.units}"
        f" MiM units of {cells.MIM_LOAD.w:g} x {cells.MIM_LOAD.l:g} um of `mim_load`, as the study checks.",
        f"The capacitance is read at {FREQUENCY / 1e3:g} kHz, in the integrator's band and about a decade under its"
        f" unity-gain frequency, and again at {CHECK_FREQUENCY / 1e3:g} kHz. The kit's fet and MiM models are"
        " quasi-static and the extracted netlist holds no resistor, so the two agree, here within"
        f" {spread:.1e} against the {capacitance.FREQUENCY_AGREEMENT:g} that the study allows.",
        "## Results",
        "The hand sum adds the kit's model of `mim_load`, read from the report \"MiM load capacitance\", the"
        " device capacitance on each output from the sizing report \"Inverter sizing sweep\" (`sizing.node_pf` of"
        " `study/sizing.json`, two gates and three drains of the chosen inverter at VGS = VDS = 0.15 V), and the"
        " sum of Magic's wiring capacitors `Cw` between the output and every other net. Figures are in pF.",
        table(["Figure", "`outn`", "`outp`", "`outn` less `outp`"], results),
        f"The simulated total lies {100 * (1 - held['outn']['ratio']):.1f}% under the hand sum on `outn` and"
        f" {100 * (1 - held['outp']['ratio']):.1f}% on `outp`. The study holds the ratio within {low:g} to"
        f" {high:g}. The floor takes the shortfall that the next section explains and leaves about as much again,"
        f" and the ceiling leaves {100 * (high - 1):g}% over a hand sum that is otherwise an upper figure. Either"
        " end catches a factor of 2 and a missing load.",
        "## Why the total is short",
        "The sizing report takes each gate and drain with the device's other terminals at AC ground, and that"
        " holds for four of the five inverters on an output. The self-biased inverter, Inv4 on `outn` and Inv5 on"
        " `outp`, has its gate and its drain both on the output, so the charge that the drain's swing moves onto"
        " the gate, Cgd, and that the gate's swing moves onto the drain, Cdg, is not drawn from the source. The"
        " study runs one unit of each of that inverter's matrices, as extracted, with gate and drain at the"
        " output's voltage and its body and source on the testbench's wells and rails. One copy takes 1 V of AC on"
        " its gate and gives Cdg from its drain current, and another takes it on its drain and gives Cgd from its"
        " gate current. Figures are in fF per unit and pF per matrix.",
        table(["Output", "Inverter", "Model", "Units", "Cgd (fF)", "Cdg (fF)", "Matrix Cgd + Cdg (pF)"], units),
        "In weak inversion the kit's model gives the nfet a Cdg far larger than its Cgd. Taken off the hand sum,"
        f" these transcapacitances leave the simulated total {held['outn']['corrected_ratio']:.4f} of it on `outn`"
        f" and {held['outp']['corrected_ratio']:.4f} on `outp`, which the study holds within {tight_low:g} to"
        f" {tight_high:g}. The rest, {100 * residual:.3f}% or less, lies well inside what the bounds leave for the"
        " difference in bias between the sizing report's columns, at VGS = VDS = 0.15 V, and the OTA's devices."
        f" These bounds catch a missing or doubled wiring sum, {100 * wiring_share:.1f}% of the hand sum.",
        "The outputs lose these transcapacitances because the other output is held. When the OTA amplifies a"
        " differential signal, the cross-coupled inverter, whose gate and drain lie on opposite outputs, adds them"
        " back, so that each output then sees two whole gates and three whole drains, as the sizing report counts"
        " them. This study runs only the held outputs.",
        "## Between the two outputs",
        f"The total on `outn` is {difference_ff:+.1f} fF from that on `outp`, and the wiring"
        f" {wiring_difference:+.1f} fF. Of the wiring, the coupling to the two inputs differs by"
        f" {inputs_difference:+.1f} fF. Each row gives the capacitance"
        " in fF from one output to a net and from the other output to the mirrored net.",
        table(["Net", "From `outn` (fF)", "Mirrored net", "From `outp` (fF)"], wiring),
        "## Runs",
        table(["Item", "Value"], runs),
    ]
    return "\n\n".join(_fill(text) for text in paragraphs) + "\n"


def sizing_run():
    saved = json.loads(capacitance.SIZING.read_text())
    return f"`{saved['run']['command']}` on {saved['run']['date']} at commit {saved['run']['commit']}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--build", default=str(RUN), help="folder for the extraction and the runs")
    parser.add_argument("--report-only", action="store_true",
                        help="write the report again from study/ota_capacitance.json, running nothing")
    args = parser.parse_args(argv)

    try:
        if args.report_only:
            print(f"render   {REPORT.relative_to(ROOT)} from {RESULT.relative_to(ROOT)}", flush=True)
            REPORT.write_text(render(json.loads(RESULT.read_text())))
            print(f"wrote {REPORT.relative_to(ROOT)}")
            return 0
        command = COMMAND if args.build == str(RUN) else f"{COMMAND} --build {args.build}"
        run = {"command": command, "date": date.today().isoformat(), "commit": commit(REPORT, RESULT),
               "signoff": tool_version(["signoff", "--version"], r"^(signoff \S+)", StudyError),
               "ngspice": ngspice_version(), "sizing": sizing_run()}
        print(f"ota_capacitance: {CORNER}, {TEMPERATURE:g} C, ngspice {run['ngspice']}, commit {run['commit']}",
              flush=True)
        saved = {"run": run, **measure((ROOT / args.build).resolve())}
        text = render(saved)
    except (StudyError, CapacitanceError, SimulationError, OSError, ValueError, KeyError) as failure:
        print(f"FAIL {failure}; {REPORT.name} is not written")
        return 1
    RESULT.write_text(json.dumps(saved, indent=2) + "\n")
    REPORT.write_text(text)
    print(f"wrote {RESULT.relative_to(ROOT)} and {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
