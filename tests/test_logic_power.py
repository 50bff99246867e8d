import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_power  # noqa: E402

REPORT = """Annotated 804 pin activities.
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.28e-04   1.55e-06   2.71e-08   1.29e-04  94.8%
Combinational          3.59e-06   3.09e-06   1.95e-08   6.70e-06   4.9%
----------------------------------------------------------------
Total                  1.32e-04   4.82e-06   4.67e-08   1.36e-04 100.0%
                          96.4%       3.5%       0.0%
"""


def test_total_power_known_answer():
    # the Total column, not internal power nor the percentage
    assert logic_power.total_watts(REPORT) == pytest.approx(1.36e-4)


def test_total_power_needs_one_total_row():
    with pytest.raises(logic_power.PowerError):
        logic_power.total_watts(REPORT.replace("Total   ", "Sum     "))
    with pytest.raises(logic_power.PowerError):
        logic_power.total_watts(REPORT + "Total 1 2 3 4\n")


def test_total_power_refuses_garbled_numbers():
    with pytest.raises(logic_power.PowerError):
        logic_power.total_watts(REPORT.replace("1.36e-04 100.0%", "n/a 100.0%"))


def test_missing_deck_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("analog_mw = 2.34\n")
    assert logic_power.main([str(log), "--period-ns", "0.5", "--params", "tests/cases/model_ideal.txt"]) == 1


def test_missing_log_fails(tmp_path):
    assert logic_power.main([str(tmp_path / "absent.log"), "--period-ns", "0.5",
                             "--params", "tests/cases/model_ideal.txt"]) == 1
