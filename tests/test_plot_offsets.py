import pytest

import plot_offsets
from plot_offsets import PlotError

LOG = "offset_pretrim_signed_mv = -3.25\noffset_mv = 0.4\noffset_signed_mv = 0.41\n"


def test_signed_offsets_keep_their_order_and_sign(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt/post.log").write_text(LOG)
    assert plot_offsets.read_runs(tmp_path) == {"tt": (-3.25, 0.41)}


@pytest.mark.parametrize("text", ["offset_signed_mv = 0.41\n", LOG + LOG, LOG.replace("-3.25", "-3.25mV")])
def test_missing_or_garbled_log_fails(tmp_path, text):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(PlotError):
        plot_offsets.read_run(tmp_path / "post.log")


def test_no_runs_fails(tmp_path):
    with pytest.raises(PlotError):
        plot_offsets.read_runs(tmp_path)


def test_corners_come_before_samples_in_number_order(tmp_path):
    for name in ("tt_sample_10", "tt_sample_2", "ss_cold", "tt"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "post.log").write_text(LOG)
    assert list(plot_offsets.read_runs(tmp_path)) == ["ss_cold", "tt", "tt_sample_2", "tt_sample_10"]
