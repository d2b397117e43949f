import pytest

import plot_trim
from plot_trim import PlotError

HEADER = " v-sweep           offset_input_mv  \n"


def _codes(tmp_path, offsets, header=HEADER):
    path = tmp_path / "trim_codes.dat"
    path.write_text(header + "".join(f" {code + 0.5:.10e} {offset:.10e}\n" for code, offset in offsets))
    return path


def test_codes_in_order_whatever_the_row_order(tmp_path):
    rows = [(code, 0.53 * (code - 32) - 0.2) for code in range(64)]
    offsets = plot_trim.read_codes(_codes(tmp_path, rows[::-1]))
    assert offsets[0] == pytest.approx(-17.16) and offsets[63] == pytest.approx(16.23)
    assert offsets[33] - offsets[32] == pytest.approx(0.53)


@pytest.mark.parametrize("rows", [[(code, 0.5) for code in range(63)],
                                  [(code, 0.5) for code in range(64)] + [(10, 0.5)],
                                  [(code, 0.5) for code in range(63)] + [(64, 0.5)]])
def test_missing_repeated_or_stray_codes_fail(tmp_path, rows):
    with pytest.raises(PlotError):
        plot_trim.read_codes(_codes(tmp_path, rows))


def test_garbled_or_foreign_file_fails(tmp_path):
    with pytest.raises(PlotError):
        plot_trim.read_codes(_codes(tmp_path, [(0, 0.5)], header=" v-sweep vos\n"))
    path = _codes(tmp_path, [(code, 0.5) for code in range(64)])
    path.write_text(path.read_text().replace("5.0000000000e-01", "nan", 1).replace("e-01", "x-01", 1))
    with pytest.raises(PlotError):
        plot_trim.read_codes(path)
    with pytest.raises(OSError):
        plot_trim.read_codes(tmp_path / "none.dat")
