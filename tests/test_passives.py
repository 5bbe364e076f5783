import pytest

from sisal.passives import PassivesError, figures, scaled

DECK = """* run at ss
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2
.param cwire=1.5e-16
R1 a b {10k*rscale}
"""


def test_scaled_replaces_rscale_and_nothing_else():
    text = scaled(DECK, 0.8)
    assert ".param rscale=0.8\n" in text and ".param cscale=1.2\n" in text
    assert ".param cwire=1.5e-16" in text and "{10k*rscale}" in text


def test_scaled_replaces_the_later_setting_too():
    text = scaled(DECK + ".endc\n.param rscale=1.2\n", 0.8)
    assert "rscale=1.2" not in text
    assert text.count(".param rscale=0.8") == 2


def test_scaled_refuses_a_deck_without_the_parameter():
    with pytest.raises(PassivesError):
        scaled(DECK.replace(".param rscale=1.2\n", ""), 0.8)


def test_figures_read_values_and_keep_the_last():
    log = ("Stack = 0 bytes.\nvpm                 =  3.071970e-01 from=  2.6e-07 to=  3.0e-07\n"
           "startup_ns = 95.7628\nvpm = 0.31\n")
    assert figures(log) == {"vpm": 0.31, "startup_ns": 95.7628}


def test_figures_refuse_an_error_or_an_empty_log():
    with pytest.raises(PassivesError):
        figures("vpm = 0.3\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    with pytest.raises(PassivesError):
        figures("no figures here\n")
