import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT))
from model.figures import FigureError, read_figures  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000
trip_v = 6.724000e-03
noise_v = 2.113457e-04
m_va                =  2.258796e+00 from=  5.000000e-07 to=  9.501200e-07
"""


def test_figures_are_read():
    assert read_figures(LOG, ["trip_v", "m_va"]) == {"trip_v": 6.724e-3, "m_va": 2.258796}


@pytest.mark.parametrize("text", [LOG.replace("6.724000e-03", "failed"), LOG.replace("trip_v =", "trip ="),
                                  LOG + "trip_v = 1.0\n", LOG.replace("6.724000e-03", "nan")])
def test_garbled_missing_or_contradicting_figures_fail(text):
    with pytest.raises(FigureError):
        read_figures(text, ["trip_v"])
