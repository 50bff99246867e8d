import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

SUPPLY = 1.2


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


NAMES = ["time", "v(valid)"] + [f"v(code{bit})" for bit in range(9, -1, -1)]


def waves(tmp_path, frames, step_ns=5.0, end_ns=None):
    """A wrdata file holding each (start_ns, valid, code) from its start until the next one."""
    end_ns = end_ns or frames[-1][0] + 100
    lines = ["  ".join(NAMES)]
    for index in range(int(end_ns / step_ns) + 1):
        time_ns = index * step_ns
        valid, code = 0, 0
        for start_ns, frame_valid, frame_code in frames:
            if time_ns >= start_ns:
                valid, code = frame_valid, frame_code
        bits = [(code >> bit) & 1 for bit in range(9, -1, -1)]
        volts = [SUPPLY * valid] + [SUPPLY * bit for bit in bits]
        lines.append(" ".join([f"{time_ns * 1e-9:.8e}"] + [f"{volt:g}" for volt in volts]))
    return write(tmp_path, "waves.txt", "\n".join(lines) + "\n")


# best-fit line

def test_line_error_known_answer():
    # flat fit at 1/3, middle point 2/3 above it
    points = [(0.0, 0.0), (1.0, 1.0), (2.0, 0.0)]
    slope, intercept = measure.best_fit(points)
    assert slope == pytest.approx(0.0)
    assert intercept == pytest.approx(1 / 3)
    assert measure.line_error(points) == pytest.approx(2 / 3)
    assert measure.best_fit([(0.5, 60.0), (4.0, 480.0)])[0] == pytest.approx(120.0)


def test_line_error_is_independent_of_order():
    points = [(1.0, 1.0), (2.0, 2.4), (3.0, 3.0), (4.0, 4.0)]
    assert measure.line_error(points) == pytest.approx(measure.line_error(points[::-1]))


def test_line_needs_two_abscissae():
    with pytest.raises(measure.MeasureError):
        measure.best_fit([(1.0, 1.0), (1.0, 2.0)])


# time per LSB

def test_transfer_known_lsb():
    points = [(period, round(204.8 * period) + 3) for period in (0.5, 1.0, 2.0, 4.0)]
    lsb_ps, error, offset = measure.transfer(points)
    assert lsb_ps == pytest.approx(4.883, abs=0.02)
    assert error < 1.0
    assert offset == pytest.approx(3, abs=0.5)


def test_transfer_offset_sign():
    points = [(period, round(204.8 * period) - 12) for period in (0.5, 1.0, 2.0, 4.0)]
    assert measure.transfer(points)[2] == pytest.approx(-12, abs=0.5)


def test_transfer_refuses_falling_codes():
    with pytest.raises(measure.MeasureError):
        measure.transfer([(0.5, 819), (1.0, 614), (2.0, 410), (4.0, 102)])


def test_transfer_error_finds_the_outlier():
    points = [(0.5, 102), (1.0, 205), (2.0, 410), (4.0, 819)]
    bent = points[:2] + [(2.0, 420)] + points[3:]
    assert measure.transfer(bent)[1] > measure.transfer(points)[1] + 3


# code read-back

def test_decode_is_msb_first():
    volts = [SUPPLY, 0, 0, 0, 0, 0, 0, 0, 0, SUPPLY]
    assert measure.decode_code(volts, SUPPLY) == 513
    assert measure.decode_code(volts[::-1], SUPPLY) == 513
    assert measure.decode_code([SUPPLY] + [0] * 9, SUPPLY) == 512
    assert measure.decode_code([0] * 9 + [SUPPLY], SUPPLY) == 1


def test_decode_refuses_mid_rail():
    with pytest.raises(measure.MeasureError):
        measure.decode_code([0.6] + [0] * 9, SUPPLY)


def test_read_frames(tmp_path):
    path = waves(tmp_path, [(800, 1, 205), (1300, 0, 1023)])
    assert measure.read_frames(path, [850, 1350], SUPPLY) == [(850, True, 205), (1350, False, 1023)]


def test_read_frames_outside_run_fails(tmp_path):
    path = waves(tmp_path, [(800, 1, 205)], end_ns=900)
    with pytest.raises(measure.MeasureError):
        measure.read_frames(path, [1350], SUPPLY)


def test_read_frames_missing_column_fails(tmp_path):
    path = write(tmp_path, "waves.txt", "time v(valid)\n0 0\n1e-9 0\n2e-9 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_frames(path, [1], SUPPLY)


def test_read_waveform_garbled_fails(tmp_path):
    text = "  ".join(NAMES) + "\n" + " ".join(["0"] * 12) + "\n" + " ".join(["1e-9"] + ["x"] * 11) + "\n"
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(write(tmp_path, "waves.txt", text))


# wake time

def test_wake_time_takes_first_valid_near_settled():
    frames = [(700, False, 0), (750, True, 150), (1250, True, 204), (1750, True, 205)]
    assert measure.wake_time(frames, 0, 205) == 1250
    assert measure.wake_time(frames[::-1], 0, 205) == 1250


def test_wake_time_counts_from_release():
    frames = [(1250, True, 205), (1750, True, 205)]
    assert measure.wake_time(frames, 500, 205) == 750


def test_wake_time_fails_without_a_code():
    with pytest.raises(measure.MeasureError):
        measure.wake_time([(750, False, 205), (1250, True, 300)], 0, 205)


# code shift

def test_code_shift_both_orders():
    assert measure.code_shift([100, 103, 101]) == 3
    assert measure.code_shift([101, 103, 100]) == 3


# inputs that must fail

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_rows(str(tmp_path / "absent.txt"), 2)


def test_empty_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_rows(write(tmp_path, "empty.txt", "\n# nothing\n"), 2)


def test_garbled_line_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_rows(write(tmp_path, "held.txt", "0.5 0.06\n1.0 nan\n"), 2)
    with pytest.raises(measure.MeasureError):
        measure.read_rows(write(tmp_path, "held.txt", "0.5 0.06\n1.0\n"), 2)
    with pytest.raises(measure.MeasureError):
        measure.read_rows(write(tmp_path, "held.txt", "0.5 0.06\n1.0 x12\n"), 2)


# command line

def test_command_line_error(tmp_path, capsys):
    path = write(tmp_path, "held.txt", "0.5 0.060\n1.0 0.120\n2.0 0.2405\n4.0 0.480\n")
    assert measure.main(["line-error", path, "--name", "error_mv", "--scale", "1000"]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert 0.2 < value < 0.5


def test_command_transfer(tmp_path, capsys):
    path = waves(tmp_path, [(500 * k + 300, 1, code) for k, code in enumerate((110, 212, 417, 827))])
    arguments = ["transfer", path, "--at", "350,850,1350,1850", "--periods", "0.5,1,2,4", "--supply", str(SUPPLY)]
    assert measure.main(arguments) == 0
    out = capsys.readouterr().out
    assert "lsb_ps = 4.8" in out
    offset = float(out.split("code_offset_lsb =")[1].split()[0])
    assert offset == pytest.approx(7.3, abs=0.2)


def test_command_transfer_fails_on_invalid_frame(tmp_path):
    path = waves(tmp_path, [(300, 1, 110), (800, 0, 212)])
    arguments = ["transfer", path, "--at", "350,850", "--periods", "0.5,1", "--supply", str(SUPPLY)]
    assert measure.main(arguments) == 1


def test_command_transfer_fails_on_clipped_code(tmp_path):
    # the 4 ns frame at full scale, then the 0.5 ns frame at zero
    for codes in ((110, 212, 417, 1023), (0, 212, 417, 827)):
        path = waves(tmp_path, [(500 * k + 300, 1, code) for k, code in enumerate(codes)])
        arguments = ["transfer", path, "--at", "350,850,1350,1850", "--periods", "0.5,1,2,4",
                     "--supply", str(SUPPLY)]
        assert measure.main(arguments) == 1


def test_unclipped_keeps_the_inner_codes():
    points = [(0.5, 1), (4.0, 1022)]
    assert measure.unclipped(points) == points


def test_command_wake(tmp_path, capsys):
    path = waves(tmp_path, [(0, 0, 0), (700, 1, 180), (1200, 1, 204), (1700, 1, 205)])
    arguments = ["wake", path, "--at", "750,1250,1750", "--release-ns", "50", "--supply", str(SUPPLY)]
    assert measure.main(arguments) == 0
    assert "wake_ns = 1200" in capsys.readouterr().out


def test_command_wake_fails_without_valid_code(tmp_path):
    path = waves(tmp_path, [(0, 0, 0), (700, 0, 205), (1200, 0, 205)])
    arguments = ["wake", path, "--at", "750,1250", "--release-ns", "50", "--supply", str(SUPPLY)]
    assert measure.main(arguments) == 1


def test_command_shift(tmp_path, capsys):
    path = waves(tmp_path, [(300, 1, 410), (800, 1, 412), (1300, 1, 409)])
    arguments = ["shift", path, "--at", "350,850,1350", "--name", "code_shift_lsb", "--supply", str(SUPPLY)]
    assert measure.main(arguments) == 0
    assert "code_shift_lsb = 3" in capsys.readouterr().out


def test_command_code(tmp_path, capsys):
    path = waves(tmp_path, [(300, 1, 123), (800, 0, 768)])
    assert measure.main(["code", path, "--at", "680", "--supply", str(SUPPLY)]) == 0
    assert capsys.readouterr().out == "code = 123\nvalid = 1\n"
    assert measure.main(["code", path, "--at", "850", "--supply", str(SUPPLY)]) == 0
    assert capsys.readouterr().out == "code = 768\nvalid = 0\n"


def test_command_code_fails_outside_run(tmp_path):
    path = waves(tmp_path, [(300, 1, 123)], end_ns=600)
    assert measure.main(["code", path, "--at", "680", "--supply", str(SUPPLY)]) == 1


def test_command_code_fails_on_mid_rail_bit(tmp_path):
    text = "  ".join(NAMES) + "\n" + "\n".join(
        " ".join([f"{index}e-9", "1.2", "0.6"] + ["0"] * 9) for index in range(3)) + "\n"
    path = write(tmp_path, "waves.txt", text)
    assert measure.main(["code", path, "--at", "1", "--supply", str(SUPPLY)]) == 1


def test_command_fails_on_missing_input(tmp_path):
    assert measure.main(["line-error", str(tmp_path / "none.txt"), "--name", "error_mv"]) == 1


def test_command_fails_on_garbled_times(tmp_path):
    path = waves(tmp_path, [(300, 1, 410), (800, 1, 412)])
    for times in ("", "350,,850", "350,x"):
        with pytest.raises(SystemExit):
            measure.main(["shift", path, "--at", times, "--name", "code_shift_lsb"])


# INL of a model sweep

def sweep_file(tmp_path, frames, name="codes.txt"):
    return write(tmp_path, name, "".join(f"{period:.6f} {code} {valid}\n" for period, code, valid in frames))


def quantised(transfer_codes, first=0.5, last=4.0, count=2048):
    step = (last - first) / (count - 1)
    periods = [first + index * step for index in range(count)]
    return [(period, math.floor(transfer_codes(period)), 1) for period in periods]


# one code skipped late or early, the fitted line 0.7 ns per code in both
# late: residuals -0.2, 0.1, 0.4, -0.3, 0 ns, early: 0, 0.3, -0.4, -0.1, 0.2 ns
LATE_JUMP = [(1.0, 100, 1), (2.0, 101, 1), (3.0, 102, 1), (4.0, 104, 1), (5.0, 105, 1)]
EARLY_JUMP = [(1.0, 100, 1), (2.0, 101, 1), (3.0, 103, 1), (4.0, 104, 1), (5.0, 105, 1)]


def test_transitions_of_a_jump_share_the_midpoint():
    assert measure.code_transitions(LATE_JUMP) == [(101, 1.5), (102, 2.5), (103, 3.5), (104, 3.5), (105, 4.5)]


def test_inl_picks_the_worst_in_both_orders():
    for frames in (LATE_JUMP, EARLY_JUMP):
        transitions = measure.code_transitions(frames)
        assert measure.inl_lsb(transitions) == pytest.approx(4 / 7)
        assert measure.inl_lsb(transitions[::-1]) == pytest.approx(4 / 7)


def test_inl_of_an_ideal_quantiser_is_the_half_step():
    frames = quantised(lambda period: 204.8 * period + 3)
    half_step_lsb = 0.5 * 3.5 / 2047 * 204.8
    assert 0.8 * half_step_lsb < measure.inl_lsb(measure.code_transitions(frames)) < 1.1 * half_step_lsb


def test_inl_of_a_bow():
    # a 3 LSB bow, zero at both ends, leaves 2 LSB at the ends after the fit whichever way it bends
    for sign in (1, -1):
        frames = quantised(lambda period: 204.8 * period + 3 + sign * 3 * (1 - ((period - 2.25) / 1.75) ** 2),
                           count=8192)
        assert measure.inl_lsb(measure.code_transitions(frames)) == pytest.approx(2.0, abs=0.1)


def test_inl_refuses_bad_sweeps():
    for frames in (
        [(1.0, 100, 1), (2.0, 101, 0), (3.0, 102, 1), (4.0, 103, 1)],
        [(1.0, 100, 1), (2.0, 102, 1), (3.0, 101, 1), (4.0, 103, 1)],
        [(1.0, 0, 1), (2.0, 1, 1), (3.0, 2, 1), (4.0, 3, 1)],
        [(1.0, 1020, 1), (2.0, 1021, 1), (3.0, 1022, 1), (4.0, 1023, 1)],
        [(1.0, 100, 1), (2.0, 101, 1), (3.0, 102, 1)],
    ):
        with pytest.raises(measure.MeasureError):
            measure.code_transitions(frames)


def test_read_sweep_sorts_by_period(tmp_path):
    path = sweep_file(tmp_path, LATE_JUMP[::-1])
    assert measure.read_sweep(path) == LATE_JUMP


def test_read_sweep_refuses_garbled_files(tmp_path):
    for text in ("1.0 100 1\n2.0 101\n", "1.0 100 1\n2.0 1x1 1\n", "1.0 100.5 1\n", "1.0 100 2\n",
                 "1.0 100 1\n1.0 101 1\n", "# nothing\n"):
        with pytest.raises(measure.MeasureError):
            measure.read_sweep(write(tmp_path, "codes.txt", text))
    with pytest.raises(measure.MeasureError):
        measure.read_sweep(str(tmp_path / "absent.txt"))


def test_command_inl(tmp_path, capsys):
    assert measure.main(["inl", sweep_file(tmp_path, EARLY_JUMP)]) == 0
    assert capsys.readouterr().out == "# codes = 100..105\ninl_lsb = 0.571429\n"


def test_command_inl_fails_on_bad_input(tmp_path):
    assert measure.main(["inl", str(tmp_path / "absent.txt")]) == 1
    assert measure.main(["inl", write(tmp_path, "codes.txt", "1.0 100 1\n2.0 x 1\n")]) == 1
    assert measure.main(["inl", sweep_file(tmp_path, [(1.0, 100, 1), (2.0, 101, 1), (3.0, 99, 1)])]) == 1
