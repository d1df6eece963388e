import numpy as np
import pytest

from tools.plots import ResultError, figures, offsets


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_figures_read_by_name(tmp_path):
    log = write(tmp_path / "command.log", "note\nclocked_trip0_mv = -12.609\n  clocked_trip1_mv = 1.5e-1\n")
    assert figures(log, ["clocked_trip0_mv", "clocked_trip1_mv"]) == {"clocked_trip0_mv": -12.609,
                                                                      "clocked_trip1_mv": 0.15}


def test_figure_missing_fails(tmp_path):
    log = write(tmp_path / "command.log", "clocked_trip0_mv = -12.609\n")
    with pytest.raises(ResultError, match="clocked_trip1_mv"):
        figures(log, ["clocked_trip0_mv", "clocked_trip1_mv"])


def test_garbled_figure_fails(tmp_path):
    log = write(tmp_path / "command.log", "decision_1mv_ns = 0.8x3\n")
    with pytest.raises(ResultError):
        figures(log, ["decision_1mv_ns"])


def test_figure_printed_twice_fails(tmp_path):
    log = write(tmp_path / "command.log", "offset_mv = 1.0\noffset_mv = 2.0\n")
    with pytest.raises(ResultError, match="twice"):
        figures(log, ["offset_mv"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(ResultError):
        figures(tmp_path / "command.log", ["offset_mv"])


def test_offsets_of_every_sample_in_volts(tmp_path):
    for sample, value in ((10001, 1.5), (10002, -2.25)):
        write(tmp_path / f"spec/offset/tt_027C_1v80_vcm_0.45_sample_{sample}/command.log", f"offset_mv = {value}\n")
    values, _ = offsets(tmp_path)
    assert np.allclose(sorted(values), [-2.25e-3, 1.5e-3])


def test_no_samples_fails(tmp_path):
    with pytest.raises(ResultError):
        offsets(tmp_path)
