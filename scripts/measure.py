#!/usr/bin/env python3
"""Figures that the benches derive from the numbers their decks write.

Every reader refuses a missing, empty or garbled file, so a bench whose
simulation went wrong fails instead of printing a figure.
"""

import argparse
import math
import os
import sys

LOGIC_BAND = (0.3, 0.7)
WAKE_TOLERANCE_LSB = 2
FULL_SCALE = 1023


class MeasureError(Exception):
    pass


def located(path):
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def numbers(text):
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}")
    return values


def parse_row(path, number, fields, columns):
    if len(fields) != columns:
        raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasureError(f"{path}:{number}: not a number: {' '.join(fields)}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}:{number}: not finite: {' '.join(fields)}")
    return values


def read_rows(path, columns):
    path = located(path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    rows = []
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        rows.append(parse_row(path, number, text.split(), columns))
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def best_fit(points):
    if len({x for x, _ in points}) < 2:
        raise MeasureError("a line needs at least two distinct abscissae")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def line_error(points):
    slope, intercept = best_fit(points)
    return max(abs(y - (slope * x + intercept)) for x, y in points)


def transfer(points):
    """Time per LSB in ps, the worst code error from the fitted line and the line's code at zero
    period, from (period_ns, code)."""
    slope, intercept = best_fit(points)
    if slope <= 0:
        raise MeasureError(f"codes fall with the period (slope {slope:.4g} per ns)")
    return 1000.0 / slope, line_error(points), intercept


def unclipped(points):
    """Refuse a code at either end of the range, which hides how far past it the held voltage lay."""
    for period, code in points:
        if code <= 0 or code >= FULL_SCALE:
            raise MeasureError(f"code {code} at {period:g} ns is clipped to the end of the range")
    return points


def read_sweep(path):
    """Frames of a model sweep as (period_ns, code, valid), ascending in period."""
    frames = []
    for period, code, valid in read_rows(path, 3):
        if code != int(code) or valid not in (0, 1):
            raise MeasureError(f"{path}: {period:g} ns has code {code:g} and valid {valid:g}")
        frames.append((period, int(code), int(valid)))
    frames.sort()
    for (period, _, _), (following, _, _) in zip(frames, frames[1:]):
        if following == period:
            raise MeasureError(f"{path}: {period:g} ns appears twice")
    return frames


def code_transitions(frames):
    """(code, period_ns) of every code boundary crossed between adjacent periods of a sweep.

    A step of several codes puts every code it crosses at the same midpoint.
    """
    for period, _, valid in frames:
        if not valid:
            raise MeasureError(f"the frame at {period:g} ns came out without VALID")
    unclipped([(period, code) for period, code, _ in frames])

    transitions = []
    for (period, code, _), (following, next_code, _) in zip(frames, frames[1:]):
        if next_code < code:
            raise MeasureError(f"code falls from {code} to {next_code} between {period:g} and {following:g} ns")
        middle = (period + following) / 2
        transitions.extend((crossed, middle) for crossed in range(code + 1, next_code + 1))
    if len(transitions) < 3:
        raise MeasureError(f"{len(transitions)} code transitions, an INL needs at least three")
    return transitions


def inl_lsb(transitions):
    """Largest distance of a transition period from its best-fit line against the code, in LSB."""
    ns_per_code, _ = best_fit(transitions)
    if ns_per_code <= 0:
        raise MeasureError("the transitions do not rise with the code")
    return line_error(transitions) / ns_per_code


def decode_code(volts, supply):
    """Code from output voltages, most significant bit first."""
    code = 0
    for volt in volts:
        share = volt / supply
        if LOGIC_BAND[0] < share < LOGIC_BAND[1]:
            raise MeasureError(f"output at {volt:.3f} V is no logic level at {supply:.3f} V")
        code = 2 * code + (share >= LOGIC_BAND[1])
    return code


def read_waveform(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = located(path)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3 or lines[0][0] != "time":
        raise MeasureError(f"{path}: no waveform with a time column")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        rows.append(parse_row(path, number, fields, len(names)))
    return names, rows


def sample(names, rows, time_s):
    """The row on the grid point at time_s, which must lie inside the run."""
    step = rows[1][0] - rows[0][0]
    if not rows[0][0] - step / 2 <= time_s <= rows[-1][0] + step / 2:
        raise MeasureError(f"{time_s * 1e9:g} ns lies outside the run")
    row = min(rows, key=lambda values: abs(values[0] - time_s))
    return dict(zip(names, row))


def read_frames(path, times_ns, supply):
    """Frames as (time_ns, valid, code), sampled from v(valid) and v(code9) to v(code0)."""
    names, rows = read_waveform(path)
    wanted = ["v(valid)"] + [f"v(code{bit})" for bit in range(9, -1, -1)]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    frames = []
    for time_ns in times_ns:
        values = sample(names, rows, time_ns * 1e-9)
        valid = decode_code([values["v(valid)"]], supply)
        code = decode_code([values[name] for name in wanted[1:]], supply)
        frames.append((time_ns, bool(valid), code))
    return frames


def wake_time(frames, release_ns, settled_code):
    """Time from release to the first VALID code within two LSB of the settled code."""
    for time_ns, valid, code in sorted(frames):
        if time_ns > release_ns and valid and abs(code - settled_code) <= WAKE_TOLERANCE_LSB:
            return time_ns - release_ns
    raise MeasureError("no valid code near the settled code after release")


def code_shift(codes):
    if len(codes) < 2:
        raise MeasureError("a shift needs at least two codes")
    return max(codes) - min(codes)


def command_line_error(arguments):
    points = [tuple(row) for row in read_rows(arguments.file, 2)]
    if len(points) < 3:
        raise MeasureError("a fit error needs at least three points")
    print(f"{arguments.name} = {line_error(points) * arguments.scale:.6g}")


def command_transfer(arguments):
    if len(arguments.periods) != len(arguments.at):
        raise MeasureError(f"{len(arguments.periods)} periods for {len(arguments.at)} frames")
    frames = read_frames(arguments.waves, arguments.at, arguments.supply)
    if not all(valid for _, valid, _ in frames):
        raise MeasureError("a frame with a carrier came out without VALID")
    points = unclipped([(period, code) for period, (_, _, code) in zip(arguments.periods, frames)])
    lsb_ps, error, offset = transfer(points)
    for period, code in points:
        print(f"# period {period:g} ns code {code}")
    print(f"lsb_ps = {lsb_ps:.6g}")
    print(f"fit_error_lsb = {error:.6g}")

    # the code at the shortest period less its ramp at the fitted gain, the untrimmed offset
    print(f"code_offset_lsb = {offset:.6g}")


def command_wake(arguments):
    frames = read_frames(arguments.waves, arguments.at, arguments.supply)
    valid_codes = [code for _, valid, code in sorted(frames) if valid]
    if len(valid_codes) < 2:
        raise MeasureError("the settled code needs a later valid frame")
    settled = valid_codes[-1]
    print(f"settled_code = {settled}")
    print(f"wake_ns = {wake_time(frames, arguments.release_ns, settled):.6g}")


def command_shift(arguments):
    frames = read_frames(arguments.waves, arguments.at, arguments.supply)
    if not all(valid for _, valid, _ in frames):
        raise MeasureError("a frame with a carrier came out without VALID")
    codes = [code for _, _, code in frames]
    print("# codes " + " ".join(str(code) for code in codes))
    print(f"{arguments.name} = {code_shift(codes)}")


def command_code(arguments):
    [(_, valid, code)] = read_frames(arguments.waves, [arguments.at], arguments.supply)
    print(f"code = {code}")
    print(f"valid = {int(valid)}")


def command_inl(arguments):
    frames = read_sweep(arguments.file)
    transitions = code_transitions(frames)
    print(f"# codes = {frames[0][1]}..{frames[-1][1]}")
    print(f"inl_lsb = {inl_lsb(transitions):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    supply = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    commands = parser.add_subparsers(dest="command", required=True)

    fit = commands.add_parser("line-error", help="largest distance from the best-fit line of x y pairs")
    fit.add_argument("file")
    fit.add_argument("--name", required=True)
    fit.add_argument("--scale", type=float, default=1.0)
    fit.set_defaults(run=command_line_error)

    gain = commands.add_parser("transfer", help="time per LSB and fit error from frames and periods")
    gain.add_argument("waves")
    gain.add_argument("--at", type=numbers, required=True, help="sample times of the codes, ns")
    gain.add_argument("--periods", type=numbers, required=True, help="carrier period of each frame, ns")
    gain.add_argument("--supply", type=float, default=supply)
    gain.set_defaults(run=command_transfer)

    wake = commands.add_parser("wake", help="release to the first valid code near the settled one")
    wake.add_argument("waves")
    wake.add_argument("--at", type=numbers, required=True, help="sample times of the codes, ns")
    wake.add_argument("--release-ns", type=float, required=True)
    wake.add_argument("--supply", type=float, default=supply)
    wake.set_defaults(run=command_wake)

    shift = commands.add_parser("shift", help="largest code difference between frames")
    shift.add_argument("waves")
    shift.add_argument("--at", type=numbers, required=True, help="sample times of the codes, ns")
    shift.add_argument("--name", required=True)
    shift.add_argument("--supply", type=float, default=supply)
    shift.set_defaults(run=command_shift)

    single = commands.add_parser("code", help="code and VALID of one frame")
    single.add_argument("waves")
    single.add_argument("--at", type=float, required=True, help="sample time of the code, ns")
    single.add_argument("--supply", type=float, default=supply)
    single.set_defaults(run=command_code)

    linearity = commands.add_parser("inl", help="largest transition distance from the best-fit line of a sweep")
    linearity.add_argument("file", help="lines of period_ns code valid")
    linearity.set_defaults(run=command_inl)

    arguments = parser.parse_args(argv)
    if hasattr(arguments, "supply") and arguments.supply is None:
        parser.error("--supply is needed where SIGNOFF_VDD is not set")
    try:
        arguments.run(arguments)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
