"""Tests of the ring core's band search."""

import pytest

from pigquad import core

CENTRES = [437e6, 503e6, 571e6, 647e6, 736e6, 827e6, 932e6, 1052e6]


class FakeBench:
    folder = None

    def __init__(self):
        self.decks = []

    def run(self, name, deck):
        self.decks.append(name)


@pytest.fixture
def fake(monkeypatch):
    bench = FakeBench()
    monkeypatch.setattr(core, "tuning_deck", lambda bench_, vdd, points: ("", [(points[0][0], vdd / 2, points[0][0])]))
    monkeypatch.setattr(core, "run_frequency", lambda path, vdd: CENTRES[path])

    class Folder:
        def __truediv__(self, name):
            return name

    bench.folder = Folder()
    return bench


@pytest.mark.parametrize("target, band", [
    (800e6, 5), (750e6, 4), (500e6, 1), (650e6, 3), (1000e6, 7), (1200e6, 7), (300e6, 0), (780e6, 4), (785e6, 5),
])
def test_nearest_band(fake, target, band):
    found, measured = core.band_search(fake, 1.8, target)
    assert found == band
    assert len(fake.decks) <= 4


def test_every_measured_band_is_reported(fake):
    _, measured = core.band_search(fake, 1.8, 800e6)
    assert all(measured[band] == CENTRES[band] for band in measured)
    assert 5 in measured and 4 in measured
