import pytest

from measure.liveness import WindowError, alive, window

LIMITS = dict(live_vout=0.1, live_gap_min=0.5, live_gap_max=1.6, live_idd_min=450e-6, live_idd_max=1.4e-3)


def test_window_reads_the_deck():
    values = window()
    assert values["live_idd_min"] == pytest.approx(450e-6)
    assert values["live_gap_max"] == pytest.approx(1.6)


def test_window_refuses_a_deck_without_its_numbers(tmp_path):
    deck = tmp_path / "liveness.spice"
    deck.write_text(".param live_vout=0.1 live_gap_min=0.5\n")
    with pytest.raises(WindowError):
        window(deck)


def test_live_circuit():
    assert alive(1.545, 0.83, 830e-6, limits=LIMITS)


@pytest.mark.parametrize("vout, gap, idd", [
    (1.62, 0.83, 830e-6),
    (1.38, 0.83, 830e-6),
    (1.5, 0.01, 830e-6),
    (1.5, 3.3, 830e-6),
    (1.5, 0.83, 375e-6),
    (1.5, 0.83, 2e-3),
])
def test_dead_circuit(vout, gap, idd):
    assert not alive(vout, gap, idd, limits=LIMITS)
