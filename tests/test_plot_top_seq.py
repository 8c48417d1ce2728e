import sys

import pytest

from test_cli import ROOT

sys.path.insert(0, str(ROOT / "measure"))
import plot_top_seq  # noqa: E402

NAMES = ["time", "v(vdd)", "v(xtop.mn1_sum)"] + [f"v({name})" for name in plot_top_seq.LOGIC]


def table(tmp_path, rows, names=NAMES):
    path = tmp_path / "top_seq_waves.txt"
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(str(v) for v in row) + "\n" for row in rows))
    return path


def row(time, en):
    return [time, 3.3, 0.5, en] + [0.0] * (len(plot_top_seq.LOGIC) - 1)


def test_the_columns_are_read_by_name(tmp_path):
    columns = plot_top_seq.waves(table(tmp_path, [row(0, 0), row(1e-9, 3.3)]))
    assert columns["en"] == [0.0, 3.3] and columns["xtop.mn1_sum"] == [0.5, 0.5] and columns["time"] == [0.0, 1e-9]


def test_the_rises_of_en_are_found_between_points():
    time = [0, 1, 2, 3, 4, 5]
    en = [0, 0, 3.3, 3.3, 0, 3.3]
    assert plot_top_seq.rises(time, en, 1.65) == [1.5, 4.5]


@pytest.mark.parametrize("rows, names, words", [
    ([row(0, 0)], NAMES[:-1], "no column for code3"),
    ([row(0, 0)[:-1]], NAMES, f"{len(NAMES) - 1} values, not {len(NAMES)}"),
    ([row(0, "x")], NAMES, "cannot read"),
])
def test_a_missing_column_or_a_garbled_row_fails(tmp_path, rows, names, words):
    with pytest.raises(plot_top_seq.PlotError, match=words):
        plot_top_seq.waves(table(tmp_path, rows, names))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(plot_top_seq.PlotError, match="cannot read it"):
        plot_top_seq.waves(tmp_path / "top_seq_waves.txt")
    assert plot_top_seq.main([str(tmp_path), str(tmp_path)]) == 1
    assert not (tmp_path / "xo_top_sequence.png").exists()
