#!/usr/bin/env python3
"""Command benches of the real-number model: block decks at the run's corner and sample give
the model's parameters, and the model converts in Icarus.

signoff runs each command once for each corner and sample, with $SIGNOFF_HEADER (models, corner,
seed) and $SIGNOFF_NETLIST (the blocks listed in the bench's cell key) for the decks.
"""

import argparse
import math
import os
import re
import subprocess
import sys

import measure

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
# an error, a failed measure, an operating point that fell back on a transient, a stalled step
DECK_ERROR = re.compile(r"^\s*Error|failed!|source stepping failed|Transient op|(?i:timestep too small)")
PROJECT_INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
MODEL_SOURCES = ["rtl/controller.sv", "model/weatherband.sv", "benches/model_tb.sv"]
TABLE_LENGTH = 8
BITS = range(9, -1, -1)
AGREEMENT_PERIOD_NS = 1.0
AGREEMENT_CODE_NS = 680


class BenchError(Exception):
    pass


def environment(name):
    if name not in os.environ:
        raise BenchError(f"${name} is not set; run this through signoff")
    return os.environ[name]


def project_text(path):
    """A project file with its own `.include $ROOT/...` lines written out in place, since files
    such as circuits/weatherband.sp name $ROOT themselves (the controller's vvp)."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    text = []
    for line in lines:
        match = PROJECT_INCLUDE.match(line)
        if match:
            text += project_text(os.path.join(ROOT, match.group(1)))
        else:
            text.append(line.replace("$ROOT", ROOT))
    return text


def write_deck(source, folder):
    """The deck as signoff would run it: its title, the run's header and blocks, then its body."""
    lines = project_text(os.path.join(ROOT, source))
    deck = [lines[0],
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}"] + lines[1:]
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path


def figures(text, origin, wanted=None):
    """name = value lines of a deck's output, of the wanted names if given; a repeated name or a
    value that is not a finite number is refused."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if wanted is not None and name not in wanted:
            continue
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{origin}: {name} is not a number: {value}")
        if not math.isfinite(number):
            raise BenchError(f"{origin}: {name} is not finite: {value}")
        if name in found:
            raise BenchError(f"{origin}: {name} printed twice")
        found[name] = number
    return found


def first_trouble(text):
    """The first line of a deck's output that voids its figures, or None."""
    for line in text.splitlines():
        if DECK_ERROR.search(line):
            return line.strip()
    return None


def simulate(source, folder, wanted):
    """Run one deck with ngspice in its own folder and return the figures it must print."""
    deck = write_deck(source, folder)
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        raise BenchError(f"{source}: ngspice exited with {status}, see {log}")
    trouble = first_trouble(text)
    if trouble:
        raise BenchError(f"{source}: {trouble} (see {log})")
    found = figures(text, source, wanted)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)} in {log}")
    return found


def parameters(found, straight=False):
    """The model's parameter file from the figures of benches/model_params.sp."""
    missing = [name for name in params_wanted() if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} among the parameters")
    periods = [found[f"period_ns_{index}"] for index in range(TABLE_LENGTH)]
    rises = [found[f"rise_v_{index}"] for index in range(TABLE_LENGTH)]
    if straight:
        slope, intercept = measure.best_fit(list(zip(periods, rises)))
        rises = [slope * period + intercept for period in periods]
    values = {}
    for index, (period, rise) in enumerate(zip(periods, rises)):
        values[f"period_ns_{index}"] = period
        values[f"rise_v_{index}"] = rise
    for name in ("w9_v", "inn_step_v"):
        values[name] = found[name]
    for bit in BITS:
        values[f"charge_{bit}"] = found[f"charge_{bit}"]
    values["ibias_a"] = float(environment("SIGNOFF_IBIAS"))
    values["vref_v"] = float(environment("SIGNOFF_VREF"))
    return values


def offset_line(bit9_mv, empty_mv):
    """The comparator's offset at bit 9's state (512 LSB of set weight) and its change for each LSB
    of set weight, from the offsets at bit 9's state and with no bit set."""
    return {"offset_v": bit9_mv / 1000, "offset_per_lsb_v": (bit9_mv - empty_mv) / 1000 / 512}


def write_parameters(values, path, decks):
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "?")
    lines = [f"# measured at {corner}, seed {seed}, by {' and '.join(decks)}"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def params_wanted():
    names = [f"period_ns_{index}" for index in range(TABLE_LENGTH)]
    names += [f"rise_v_{index}" for index in range(TABLE_LENGTH)]
    names += ["top_start_v", "w9_v", "inn_step_v"] + [f"charge_{bit}" for bit in BITS]
    return names


def compile_model(folder):
    binary = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    status = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources).returncode
    if status != 0:
        raise BenchError(f"iverilog exited with {status}")
    return binary


def run_model(binary, params, codes, arguments):
    """Run the model's testbench, which writes one `period_ns code valid` line a frame to codes."""
    status = subprocess.run(["vvp", "-n", binary, f"+params={params}", f"+codes={codes}"]
                            + arguments, stdout=subprocess.DEVNULL).returncode
    if status != 0:
        raise BenchError(f"the model exited with {status}")


def command_inl(arguments):
    folder = environment("SIGNOFF_DIR")
    found = simulate("benches/model_params.sp", os.path.join(folder, "params"), params_wanted())
    params = os.path.join(folder, "model.params")
    write_parameters(parameters(found, arguments.straight), params, ["benches/model_params.sp"])

    binary = compile_model(folder)
    codes = os.path.join(folder, "codes.txt")
    run_model(binary, params, codes, [f"+periods={arguments.periods}", f"+first={arguments.first}",
                                      f"+last={arguments.last}"])
    frames = measure.read_sweep(codes)
    if len(frames) != arguments.periods:
        raise BenchError(f"the model converted {len(frames)} of {arguments.periods} periods")
    inl = measure.inl_lsb(measure.code_transitions(frames))

    print(f"# codes {frames[0][1]} to {frames[-1][1]} over {arguments.first} to {arguments.last} ns")
    print(f"rise_short_mv = {1000 * found['rise_v_0']:.6g}")
    print(f"rise_long_mv = {1000 * found[f'rise_v_{TABLE_LENGTH - 1}']:.6g}")
    print(f"w9_mv = {1000 * found['w9_v']:.6g}")
    print(f"inn_step_mv = {1000 * found['inn_step_v']:.6g}")
    print(f"inl_lsb = {inl:.6g}")


def command_agreement(arguments):
    folder = environment("SIGNOFF_DIR")
    found = simulate("benches/model_params.sp", os.path.join(folder, "params"), params_wanted())
    values = parameters(found)
    offsets = simulate("benches/model_offset.sp", os.path.join(folder, "offset"), ["offset_mv", "offset_empty_mv"])
    values.update(offset_line(offsets["offset_mv"], offsets["offset_empty_mv"]))
    params = os.path.join(folder, "model.params")
    write_parameters(values, params, ["benches/model_params.sp", "benches/model_offset.sp"])

    frame_folder = os.path.join(folder, "frame")
    simulate("benches/agreement_frame.sp", frame_folder, [])
    [(_, valid, transistors)] = measure.read_frames(os.path.join(frame_folder, "codes.txt"),
                                                    [AGREEMENT_CODE_NS], float(environment("SIGNOFF_VDD")))
    if not valid:
        raise BenchError("the transistors gave VALID low at 1.0 GHz")

    binary = compile_model(folder)
    codes = os.path.join(folder, "codes.txt")
    run_model(binary, params, codes, [f"+period={AGREEMENT_PERIOD_NS}"])
    [(_, model, model_valid)] = measure.read_sweep(codes)
    if not model_valid:
        raise BenchError("the model gave VALID low at 1.0 GHz")

    print(f"transistor_code = {transistors}")
    print(f"model_code = {model}")
    print(f"offset_mv = {1000 * values['offset_v']:.6g}")
    print(f"w9_mv = {1000 * values['w9_v']:.6g}")
    print(f"code_error_lsb = {abs(model - transistors)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    inl = commands.add_parser("inl", help="model INL over a sweep of periods")
    inl.add_argument("--periods", type=int, default=2048)
    inl.add_argument("--first", type=float, default=0.5, help="shortest period, ns")
    inl.add_argument("--last", type=float, default=4.0, help="longest period, ns")
    inl.add_argument("--straight", action="store_true",
                     help="replace the measured table by its best-fit line")
    inl.set_defaults(run=command_inl)

    agreement = commands.add_parser("agreement", help="model against transistors at 1.0 GHz")
    agreement.set_defaults(run=command_agreement)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
