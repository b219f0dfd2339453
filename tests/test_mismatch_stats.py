import pytest

import mismatch_stats
from mismatch_stats import StatsError


def write_sample(root, number, margin, lag, code, boundary=0, extra=""):
    folder = root / "spec" / "mismatch" / f"ss_temp_85_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(
        "note: first calibration pair split\n"
        f"replica_code = {code}\nwrong_flags = 0\nflipped_cells = 0\nboundary_wrong_flags = {boundary}\nboundary_replica_matches = 0\n"
        f"latency_ns = 3.9\nmargin_ps = {margin}\nreplica_lag_ps = {lag}\nreplica_lag_trip_ps = {lag / 2}\n"
        f"boundary_margin_ps = {margin / 4}\n" + extra)


def test_known_spread(tmp_path):
    # sample 10 sorts after sample 2, and holds the least margin
    write_sample(tmp_path, 2, 300.0, 60.0, 4)
    write_sample(tmp_path, 1, 200.0, 40.0, 3)
    write_sample(tmp_path, 10, 100.0, 20.0, 3, boundary=1)
    text = mismatch_stats.summary(mismatch_stats.sample_figures(tmp_path), 3)
    assert "margin_ps: least 100.0, mean 200.0, sigma 100.0" in text
    assert "replica_lag_ps: least 20.0, mean 40.0, sigma 20.0" in text
    assert "replica_lag_trip_ps: least 10.0, mean 20.0, sigma 10.0" in text
    assert "margin_mean_less_3_sigma_ps = -100.0" in text
    assert "boundary_wrong_flags_total = 1" in text
    assert "replica_code: 3 to 4 (R 3: 2, R 4: 1)" in text
    assert "least margin in ss_temp_85_sample_10" in text


def test_sample_count_must_match(tmp_path):
    write_sample(tmp_path, 1, 200.0, 40.0, 3)
    write_sample(tmp_path, 2, 300.0, 60.0, 4)
    with pytest.raises(StatsError, match="2 sample logs, expected 40"):
        mismatch_stats.summary(mismatch_stats.sample_figures(tmp_path), 40)


def test_missing_figure_fails(tmp_path):
    write_sample(tmp_path, 1, 200.0, 40.0, 3)
    log = tmp_path / "spec" / "mismatch" / "ss_temp_85_sample_1" / "post.log"
    log.write_text(log.read_text().replace("replica_lag_trip_ps", "other_figure"))
    write_sample(tmp_path, 2, 300.0, 60.0, 4)
    with pytest.raises(StatsError, match="no replica_lag_trip_ps in ss_temp_85_sample_1"):
        mismatch_stats.summary(mismatch_stats.sample_figures(tmp_path), 2)


def test_garbled_line_fails(tmp_path):
    write_sample(tmp_path, 1, 200.0, 40.0, 3, extra="margin_ps = nan\n")
    with pytest.raises(StatsError, match="unparsed line"):
        mismatch_stats.sample_figures(tmp_path)
