import sys

import pytest

from test_cli import ROOT

sys.path.insert(0, str(ROOT / "measure"))
import plot_core  # noqa: E402


def log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def every_code(name, skip=None):
    return "".join(f"code = {k}\n{name} = {k * 0.5}\n" for k in range(16) if k != skip)


def test_the_values_are_read_by_code(tmp_path):
    assert plot_core.per_code(log(tmp_path, "noise\n" + every_code("margin")), "margin") == [k * 0.5 for k in range(16)]


def test_a_missing_code_fails(tmp_path):
    with pytest.raises(plot_core.PlotError, match="not 0 to 15"):
        plot_core.per_code(log(tmp_path, every_code("margin", skip=7)), "margin")


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(plot_core.PlotError, match="margin = 4.x is not a number"):
        plot_core.per_code(log(tmp_path, every_code("margin") + "margin = 4.x\n"), "margin")


def test_a_value_before_any_code_fails(tmp_path):
    with pytest.raises(plot_core.PlotError, match="before any code"):
        plot_core.per_code(log(tmp_path, "margin = 4\n" + every_code("margin")), "margin")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(plot_core.PlotError, match="cannot read it"):
        plot_core.per_code(tmp_path / "absent.log", "margin")
