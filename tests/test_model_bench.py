import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402


def table(rises):
    found = {f"period_ns_{index}": 0.5 * (index + 1) for index in range(8)}
    found.update({f"rise_v_{index}": rise for index, rise in enumerate(rises)})
    found.update(w9_v=0.27, inn_step_v=0.271, top_start_v=-0.005)
    found.update({f"charge_{bit}": 0.3 * 2 ** bit for bit in range(10)})
    return found


@pytest.fixture
def bench_values(monkeypatch):
    monkeypatch.setenv("SIGNOFF_IBIAS", "1e-05")
    monkeypatch.setenv("SIGNOFF_VREF", "0.6")


# deck output

def test_figures_known_answer():
    text = "trip search run 3\noffset_mv = 0.37\nw9_v = 0.2711\n  leak = 1e-9 from=1 to=2\n"
    assert model_bench.figures(text, "deck") == {"offset_mv": 0.37, "w9_v": 0.2711}


def test_figures_refuse_a_repeated_name():
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("w9_v = 0.27\nw9_v = 0.28\n", "deck")
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("w9_v = 0.27\nw9_v = 0.28\n", "deck", ["w9_v"])


def test_figures_keep_only_the_wanted_names():
    # a search prints its run count once for each search, which no parameter needs
    text = "trip_runs = 4\noffset_mv = 0.37\ntrip_runs = 6\noffset_empty_mv = -0.02\n"
    assert model_bench.figures(text, "deck", ["offset_mv", "offset_empty_mv"]) == {
        "offset_mv": 0.37, "offset_empty_mv": -0.02}


def test_figures_refuse_garbled_values():
    for text in ("w9_v = 0.27V\n", "w9_v = nan\n", "w9_v = inf\n"):
        with pytest.raises(model_bench.BenchError):
            model_bench.figures(text, "deck")


def test_trouble_lines():
    assert model_bench.first_trouble("Note: Source stepping completed\nw9_v = 0.27\n") is None
    assert model_bench.first_trouble("Warning: Dynamic gmin stepping failed\n") is None
    assert model_bench.first_trouble("Error: measure  t1  when(WHEN) : out of interval\n")
    assert model_bench.first_trouble(" meas tran t1 when v(a)=2 rise=1 failed!\n")
    assert model_bench.first_trouble("Warning: source stepping failed\n")
    assert model_bench.first_trouble(
        'doAnalyses: TRAN:  Timestep too small; time = 6e-08, timestep = 0: trouble with node "xcomp.idlemid1"\n')


# parameter file

def test_parameters_keep_the_measured_table(bench_values):
    rises = [0.05, 0.11, 0.16, 0.22, 0.27, 0.32, 0.38, 0.43]
    values = model_bench.parameters(table(rises))
    assert [values[f"rise_v_{index}"] for index in range(8)] == rises
    assert values["w9_v"] == 0.27 and values["inn_step_v"] == 0.271
    assert values["ibias_a"] == pytest.approx(1e-5) and values["vref_v"] == pytest.approx(0.6)
    assert "top_start_v" not in values


def test_straight_table_is_the_best_fit_line(bench_values):
    # a bow of 4 mV in the middle, symmetric, so the line is 0.12 V/ns through the ends lifted by
    # the bow's mean
    periods = [0.5 * (index + 1) for index in range(8)]
    bow = [0.0, 0.002, 0.003, 0.004, 0.004, 0.003, 0.002, 0.0]
    rises = [0.12 * period + extra for period, extra in zip(periods, bow)]
    values = model_bench.parameters(table(rises), straight=True)
    straight = [values[f"rise_v_{index}"] for index in range(8)]
    steps = [later - earlier for earlier, later in zip(straight, straight[1:])]
    assert steps == pytest.approx([0.06] * 7)
    assert straight[0] == pytest.approx(0.06 + sum(bow) / 8)


def test_parameters_need_every_name(bench_values):
    found = table([0.05 * (index + 1) for index in range(8)])
    del found["charge_3"]
    with pytest.raises(model_bench.BenchError):
        model_bench.parameters(found)


def test_bench_values_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IBIAS", raising=False)
    monkeypatch.setenv("SIGNOFF_VREF", "0.6")
    with pytest.raises(model_bench.BenchError):
        model_bench.parameters(table([0.05 * (index + 1) for index in range(8)]))


# decks

def test_project_includes_are_written_out(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "inner.inc").write_text("Vx a 0 1\n.include $ROOT/benches/leaf.inc\n")
    (tmp_path / "benches" / "leaf.inc").write_text('A1 [a] [b] m\n.model m d_cosim sim_args=["$ROOT/build/x.vvp"]\n')
    (tmp_path / "deck.sp").write_text("title line\n.include $ROOT/benches/inner.inc\n.end\n")
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))
    lines = model_bench.project_text(str(tmp_path / "deck.sp"))
    assert lines == ["title line", "Vx a 0 1", "A1 [a] [b] m",
                     f'.model m d_cosim sim_args=["{tmp_path}/build/x.vvp"]', ".end"]


def test_missing_include_fails(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text("title line\n.include $ROOT/benches/absent.inc\n")
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))
    with pytest.raises(OSError):
        model_bench.project_text(str(tmp_path / "deck.sp"))


# offset line

def test_offset_line_known_answer():
    # 0.489 mV at bit 9's state and -0.023 mV with no bit set: 0.001 mV for each LSB of set weight
    line = model_bench.offset_line(0.489, -0.023)
    assert line["offset_v"] == pytest.approx(0.489e-3)
    assert line["offset_per_lsb_v"] == pytest.approx(1e-6)
    assert model_bench.offset_line(-0.023, 0.489)["offset_per_lsb_v"] == pytest.approx(-1e-6)
