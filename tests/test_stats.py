# ----------------------------------------------------------------------------------------------
# test_stats.py: yield, Wilson interval, worst case and the sample reader
# ----------------------------------------------------------------------------------------------
import pytest

from midvbe import stats
from midvbe.stats import StatsError


def test_yield_either_side_of_95_percent():
    assert stats.yield_of([1.0] * 38 + [0.0] * 2) == pytest.approx(0.95)
    assert stats.yield_of([1.0] * 37 + [0.0] * 3) == pytest.approx(0.925)
    assert stats.yield_of([0.0] * 1 + [1.0] * 39) == pytest.approx(0.975)


@pytest.mark.parametrize("flags", [[], [1.0, 0.5], [1.0, float("nan")], [2.0]])
def test_a_yield_of_anything_but_flags_fails(flags):
    with pytest.raises(StatsError):
        stats.yield_of(flags)


def test_wilson_by_hand():
    """38 of 40 at z = 1.96: centre (0.95 + 0.048018) / 1.096037 = 0.910572, half-width
    1.788231 x sqrt(0.0011875 + 0.00060023) = 0.075609."""
    low, high = stats.wilson(38, 40)
    assert low == pytest.approx(0.834963, abs=2e-5)
    assert high == pytest.approx(0.986181, abs=2e-5)


def test_wilson_stays_inside_0_to_1():
    assert stats.wilson(40, 40)[1] == pytest.approx(1.0)
    assert stats.wilson(0, 40)[0] == pytest.approx(0.0)
    for passed, count in ((41, 40), (-1, 40), (0, 0)):
        with pytest.raises(StatsError):
            stats.wilson(passed, count)


@pytest.mark.parametrize("values, sense, want", [
    ([21.0, 29.5, 24.0], "max", (29.5, 2)),
    ([29.5, 21.0, 24.0], "max", (29.5, 1)),
    ([21.0, 29.5, 24.0], "min", (21.0, 1)),
    ([29.5, 24.0, 21.0], "min", (21.0, 3)),
])
def test_worst_in_both_orders(values, sense, want):
    assert stats.worst(values, sense) == want


def test_worst_refuses_no_samples_and_a_wrong_sense():
    with pytest.raises(StatsError):
        stats.worst([], "max")
    with pytest.raises(StatsError, match="neither"):
        stats.worst([1.0], "largest")


def test_sigma_by_hand():
    # mean 5, squares 9 + 1 + 1 + 9 = 20, over 3
    assert stats.sigma([2.0, 4.0, 6.0, 8.0]) == pytest.approx((20 / 3) ** 0.5)
    with pytest.raises(StatsError):
        stats.sigma([1.0])


def write_runs(tmp_path, logs):
    for k, text in enumerate(logs, start=1):
        folder = tmp_path / "mctc" / f"tt_sample_{k}"
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "run.log").write_text(text)


def test_samples_are_read_in_order(tmp_path):
    write_runs(tmp_path, ["code = 18\ntc_trim_ppm = 21.5\n", "tc_trim_ppm = 27.25\ncode = 19\n"])
    assert stats.samples(tmp_path, "mctc", "tc_trim_ppm", 2) == [21.5, 27.25]


@pytest.mark.parametrize("logs, count, says", [
    (["tc_trim_ppm = 21.5\n"], 2, "No such file"),
    ([None], 1, "No such file"),
    (["code = 18\n"], 1, "printed 0 times"),
    (["tc_trim_ppm = 21.5\ntc_trim_ppm = 22\n"], 1, "printed 2 times"),
    (["tc_trim_ppm = 2l.5\n"], 1, "not a number"),
    (["tc_trim_ppm = nan\n"], 1, "is nan"),
])
def test_a_missing_or_garbled_sample_fails(tmp_path, logs, count, says):
    write_runs(tmp_path, logs)
    with pytest.raises(StatsError, match=says):
        stats.samples(tmp_path, "mctc", "tc_trim_ppm", count)


def test_samples_from_the_post_scripts_log(tmp_path):
    """A post script's figures are in post.log; run.log, the deck's, does not hold them."""
    write_runs(tmp_path, ["trim step 1\n", "trim step 1\n"])
    for k, value in ((1, 21.5), (2, 31.8)):
        (tmp_path / "mctc" / f"tt_sample_{k}" / "post.log").write_text(f"tc_trim_ppm = {value}\n")
    assert stats.samples(tmp_path, "mctc", "tc_trim_ppm", 2, log="post.log") == [21.5, 31.8]
    with pytest.raises(StatsError, match="printed 0 times"):
        stats.samples(tmp_path, "mctc", "tc_trim_ppm", 2)
