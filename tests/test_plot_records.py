import pytest

import plot_records
from plot_records import PlotError

CALIBRATE = """pretrim_mv,code,residual_mv,cycles,flag
-17.0,63,-0.52,65.75,end code
-0.3,33,0.21,65.75,
0.0,,,,no cal_done
0.3,32,-0.11,65.75,
"""
LINEARITY = "vin,vout,deviation_mv\n0.7,0.6,0.001\n0.9,0.9,-0.002\n1.1,1.2,0.001\n"


def test_calibrate_read_without_the_points_that_never_finished(tmp_path):
    (tmp_path / "calibrate.csv").write_text(CALIBRATE)
    rows = plot_records.read_record(tmp_path / "calibrate.csv", "calibrate")
    assert rows == [(-17.0, 63.0, -0.52, 65.75, "end code"), (-0.3, 33.0, 0.21, 65.75, ""),
                    (0.3, 32.0, -0.11, 65.75, "")]


def test_linearity_read(tmp_path):
    (tmp_path / "linearity.csv").write_text(LINEARITY)
    rows = plot_records.read_record(tmp_path / "linearity.csv", "linearity")
    assert rows[1] == (0.9, 0.9, -0.002)


@pytest.mark.parametrize("record, text", [
    ("calibrate", CALIBRATE.replace("0.21", "0.21mV")),
    ("calibrate", CALIBRATE.replace("0.21", "nan")),
    ("calibrate", CALIBRATE.replace(",end code", ",end")),
    ("calibrate", CALIBRATE.replace("-0.11,65.75,", "-0.11,65.75")),
    ("calibrate", CALIBRATE.split("\n", 1)[1]),
    ("linearity", LINEARITY.replace("vin,vout", "vout,vin")),
    ("linearity", LINEARITY.split("\n", 1)[0] + "\n"),
    ("linearity", ""),
])
def test_garbled_csv_fails(tmp_path, record, text):
    (tmp_path / "record.csv").write_text(text)
    with pytest.raises(PlotError):
        plot_records.read_record(tmp_path / "record.csv", record)


def test_missing_csv_fails(tmp_path):
    assert plot_records.main([str(tmp_path), str(tmp_path), "--corner", "tt", "--run", "records_tt"]) == 1
    assert not list(tmp_path.glob("*.png"))
