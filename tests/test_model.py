import math
import os
import shutil
import statistics
import subprocess
import sys
import time

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
SOURCES = ["rtl/controller.sv", "model/weatherband.sv", "benches/model_tb.sv"]

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402

# ideal cases: 0.12 V/ns, w9 = inn_step = 0.3 V, so one LSB is 0.3 V / 512
LSB_V = 0.3 / 512


def ideal_code(period_ns):
    return math.floor(0.12 * period_ns / LSB_V)


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    # a missing simulator must fail the tests, never skip them
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("model")
    image = str(folder / "model_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image] + [os.path.join(ROOT, path) for path in SOURCES],
                            capture_output=True, text=True)
    return image, result


class Run:
    def __init__(self, result, frames):
        self.returncode = result.returncode
        self.output = result.stdout + result.stderr
        self.frames = frames


def simulate(build, tmp_path, case, *plusargs):
    image, compiled = build
    assert compiled.returncode == 0, compiled.stderr
    codes = tmp_path / "codes.txt"
    arguments = ["vvp", "-n", image, f"+codes={codes}"] + list(plusargs)
    if case:
        arguments.append(f"+params={os.path.join(CASES, case)}")
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=120)
    frames = []
    if codes.exists():
        for line in codes.read_text().splitlines():
            period, code, valid = line.split()
            frames.append((float(period), int(code), int(valid)))
    return Run(result, frames)


def converts(build, tmp_path, case, *plusargs):
    run = simulate(build, tmp_path, case, *plusargs)
    assert run.returncode == 0, run.output
    assert "FATAL" not in run.output
    return run.frames


def test_compiles_without_warnings(build):
    _, compiled = build
    assert compiled.returncode == 0
    assert compiled.stdout + compiled.stderr == ""


def test_each_frame_converts_its_own_period(build, tmp_path):
    frames = converts(build, tmp_path, "model_ideal.txt", "+periods=8", "+first=0.5", "+last=4")
    assert [period for period, _, _ in frames] == [0.5 + 0.5 * index for index in range(8)]
    for period, code, valid in frames:
        assert valid == 1
        assert abs(code - ideal_code(period)) <= 1, (period, code)


def test_known_codes(build, tmp_path):
    for period, expected in ((0.5, 102), (1.0, 204), (2.0, 409), (4.0, 819)):
        [(_, code, valid)] = converts(build, tmp_path, "model_ideal.txt", f"+period={period}")
        assert valid == 1
        assert abs(code - expected) <= 1, (period, code)


def test_long_period_is_not_valid(build, tmp_path):
    # at 20 ns the third carrier edge after ARM comes after ARM falls
    [(_, code, valid)] = converts(build, tmp_path, "model_ideal.txt", "+period=20")
    assert valid == 0
    assert code == 0


def test_arm_fall_stops_the_ramp(build, tmp_path):
    # ARM of the first frame falls at 487.5 ns, 1.35 ns after EDGE1 at 486.15 ns, before EDGE2
    [(_, code, valid)] = converts(build, tmp_path, "model_ideal.txt", "+period=13.5")
    assert valid == 0
    assert abs(code - math.floor(0.12 * 1.35 / LSB_V)) <= 1


def test_offset_lowers_the_code(build, tmp_path):
    # offset_v is 20 LSB
    for period in (0.5, 1.0, 2.0):
        [(_, plain, _)] = converts(build, tmp_path, "model_ideal.txt", f"+period={period}")
        [(_, shifted, valid)] = converts(build, tmp_path, "model_offset.txt", f"+period={period}")
        assert valid == 1
        assert plain - shifted == 20


def test_offset_follows_the_set_weight(build, tmp_path):
    # one LSB more for every 32 LSB of set weight above bit 9's state: codes below 512 rise
    # and codes above it fall, each to about 512 + (code - 512) * 32 / 33
    for period, plain_code in ((1.0, ideal_code(1.0)), (4.0, ideal_code(4.0))):
        [(_, code, valid)] = converts(build, tmp_path, "model_offset_slope.txt", f"+period={period}")
        assert valid == 1
        assert abs(code - (512 + (plain_code - 512) * 32 / 33)) <= 1


def test_bias_and_reference_scale(build, tmp_path):
    # half the ramp current halves the rise, half of VREF halves the weights
    [(_, code, _)] = converts(build, tmp_path, "model_ideal.txt", "+period=2", "+ibias=5e-6")
    assert abs(code - ideal_code(1.0)) <= 1
    [(_, code, _)] = converts(build, tmp_path, "model_ideal.txt", "+period=1", "+vref=0.3")
    assert abs(code - ideal_code(2.0)) <= 1


def test_table_interpolation(build, tmp_path):
    # inside the table, and extrapolated from the first and last segments
    for period, rise_v in ((1.5, 0.185), (0.25, 0.045), (4.4, 0.514)):
        [(_, code, valid)] = converts(build, tmp_path, "model_bent.txt", f"+period={period}")
        assert valid == 1
        assert abs(code - math.floor(rise_v / LSB_V)) <= 1, (period, code)


def test_noise_only_with_a_seed(build, tmp_path):
    quiet = converts(build, tmp_path, "model_noise.txt", "+period=1", "+frames=200")
    assert {code for _, code, _ in quiet} == {ideal_code(1.0)}

    noisy = converts(build, tmp_path, "model_noise.txt", "+period=1", "+frames=200", "+noise_seed=7")
    codes = [code for _, code, _ in noisy]
    assert len(codes) == 200
    # noise_lsb is 2, the quantiser adds 0.29 LSB rms and takes half an LSB off the mean
    assert 1.7 < statistics.pstdev(codes) < 2.4
    assert abs(statistics.mean(codes) - (0.12 / LSB_V - 0.5)) < 0.5

    again = converts(build, tmp_path, "model_noise.txt", "+period=1", "+frames=200", "+noise_seed=7")
    assert again == noisy


def test_sweep_of_2048_periods(build, tmp_path):
    started = time.monotonic()
    frames = converts(build, tmp_path, "model_ideal.txt", "+periods=2048", "+first=0.5", "+last=4")
    assert time.monotonic() - started < 20
    assert len(frames) == 2048
    half_step_lsb = 0.5 * 3.5 / 2047 / (LSB_V / 0.12)
    assert measure.inl_lsb(measure.code_transitions(frames)) < 1.1 * half_step_lsb


def test_supply_warning_once(build, tmp_path):
    run = simulate(build, tmp_path, "model_ideal.txt", "+period=1", "+frames=3", "+supply=1.0")
    assert run.returncode == 0
    assert run.output.count("WARNING") == 1
    assert [code for _, code, _ in run.frames] == [ideal_code(1.0)] * 3


@pytest.mark.parametrize("case", ["model_no_w9.txt", "model_table_gap.txt", "model_garbled.txt", "absent.txt", None])
def test_bad_parameters_fail(build, tmp_path, case):
    run = simulate(build, tmp_path, case, "+period=1")
    assert run.returncode != 0
    assert "FATAL" in run.output
    assert run.frames == []


def test_bad_plusargs_fail(build, tmp_path):
    for plusargs in (["+period=1", "+periods=4", "+first=1", "+last=4"], ["+period=1x"], ["+periods=4", "+first=1"]):
        run = simulate(build, tmp_path, "model_ideal.txt", *plusargs)
        assert run.returncode != 0, plusargs
        assert run.frames == []
