"""Known-answer tests of tobra.eye.crossing_phase and centre_shift (the lane's CKd placement)."""
import numpy as np
import pytest

from tobra.bits import prbs7
from tobra.eye import centre_shift, crossing_phase

UI = 500e-12


def nrz(t_first_edge, n=60, rise=100e-12, amp=0.2):
    """PRBS7 NRZ of +-amp whose transitions are linear ramps of `rise` centred on
    t_first_edge + k UI: the threshold (0) is crossed exactly at those times."""
    b = 2.0 * prbs7(n) - 1
    t = np.arange(0, (n + 1) * UI, 2e-12)
    v = np.full_like(t, b[0] * amp)
    for k in range(1, n):
        tc = t_first_edge + k * UI
        x = np.clip((t - tc) / rise + 0.5, 0, 1)
        v = np.where(t >= tc - rise / 2, b[k - 1] * amp + (b[k] - b[k - 1]) * amp * x, v)
    return t, v


@pytest.mark.parametrize("lag_ps", [120, -120, 0, 240])
def test_crossing_phase_known_lag(lag_ps):
    # transitions at 1 ns + k UI; clock edges lag_ps after them: crossings sit at -lag
    t, v = nrz(1e-9)
    edges = 1e-9 + lag_ps * 1e-12 + np.arange(4, 50) * UI
    d = crossing_phase(t, v, edges, UI)
    assert d == pytest.approx(-lag_ps * 1e-12, abs=3e-12)


def test_centre_shift_signs():
    # clock 120 ps after the crossings: the centre is 130 ps later; 120 ps before: 130 ps earlier
    assert centre_shift(-120e-12, UI) == pytest.approx(130e-12)
    assert centre_shift(+120e-12, UI) == pytest.approx(-130e-12)
    # a clock on the crossing moves half a UI (either way is the same phase): +250 ps
    assert centre_shift(0.0, UI) == pytest.approx(250e-12)
    # already centred
    assert centre_shift(250e-12, UI) == pytest.approx(0.0, abs=1e-15)


def test_crossing_phase_refuses_bad_input():
    t, v = nrz(1e-9)
    with pytest.raises(ValueError):
        crossing_phase(t, v, [2e-9, 3e-9], UI)          # too few edges
    with pytest.raises(ValueError):
        crossing_phase(t, np.full_like(t, 0.2), 1e-9 + np.arange(4, 50) * UI, UI)  # no transitions
    with pytest.raises(ValueError):
        crossing_phase(t[:5], v, 1e-9 + np.arange(4, 50) * UI, UI)              # garbled lengths
