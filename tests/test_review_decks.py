import pytest

from bayline import spice
from blocks.vi_converter import build


@pytest.mark.parametrize("name, ratio", [("s1_ss_hot", 2.51), ("s1_ff_cold", 18.59)])
def test_s1_loop_ratio(tmp_path, name, ratio):
    figures = spice.run(build.review_deck(name), tmp_path, ["loop_ratio"])
    assert figures["loop_ratio"] == pytest.approx(ratio, abs=0.01)


def test_s2_spread_of_i1(tmp_path):
    figures = spice.run(build.review_deck("s2_ff_cold"), tmp_path, ["three_sigma_ua"], seed=None)
    assert figures["three_sigma_ua"] == pytest.approx(1.91, abs=0.01)


def test_s2_spread_is_lost_under_a_fixed_seed(tmp_path):
    # .option seed is applied again at every reset, so every sample repeats the first
    figures = spice.run(build.review_deck("s2_ff_cold"), tmp_path, ["three_sigma_ua"], seed=1)
    assert figures["three_sigma_ua"] == 0


def test_review_decks_follow_the_kit_path(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(spice.SpiceError, match="kit file"):
        build.review_deck("s1_ss_hot")
