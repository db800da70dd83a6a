"""Lane parameters of plausible shape at a typical corner, made without any block simulation."""

import sys
from pathlib import Path

import numpy as np
from scipy.special import ndtr

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from pitar.model import CODES, LaneParameters  # noqa: E402

UI_PS = 500.0
DT_PS = 5.0
LENGTH_PS = 3500.0
ARRIVAL_PS = 420.0
EDGE_SIGMA_PS = 90.0
SWING_V = 1.10
TAIL_SHARE = 0.12
TAIL_PS = 300.0
STEP_PS = 12.6


def step_response(tau):
    fast = ndtr((tau - ARRIVAL_PS) / EDGE_SIGMA_PS)
    late = np.clip(tau - ARRIVAL_PS, 0.0, None)
    slow = np.where(tau > ARRIVAL_PS, 1.0 - np.exp(-late / TAIL_PS), 0.0)
    return SWING_V * ((1.0 - TAIL_SHARE) * fast + TAIL_SHARE * slow)


def synthetic_parameters(odd_late_ps=0.0, **changes):
    """LaneParameters of a made-up lane; running this file writes them as an .npz.

    The victim's pulse is a UI-wide bit through a Gaussian edge of 90 ps sigma
    with a 12% slow tail that stands in for the channel's loss. The neighbours'
    pulses are far-end crosstalk shaped as the edge's derivative (25 and 18 mV at
    most), and the delay line is linear at 12.6 ps a code. odd_late_ps starts
    every odd bit that much late, as a duty error of the TX's last 2:1 mux would,
    so odd bits are that much narrower and even bits that much wider.
    """
    tau = np.arange(int(LENGTH_PS / DT_PS)) * DT_PS
    victim = step_response(tau) - step_response(tau - UI_PS - odd_late_ps)
    victim_odd = step_response(tau - odd_late_ps) - step_response(tau - UI_PS)

    # far-end crosstalk follows the aggressor's edges
    slope = np.gradient(step_response(tau) - step_response(tau - UI_PS), DT_PS)
    crosstalk = slope / np.abs(slope).max()

    values = dict(
        dt_ps=DT_PS,
        pulse_victim=victim,
        pulse_victim_odd=victim_odd,
        pulse_left=0.025 * crosstalk,
        pulse_right=0.018 * crosstalk,
        v_zero=0.03,
        delay_ps=96.0 + STEP_PS * np.arange(CODES),
        delay_outb_ps=108.0 + STEP_PS * np.arange(CODES),
        clock_offset_ps=700.0,
        threshold_v=0.6,
    )
    values.update(changes)
    return LaneParameters(**values)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("lane_parameters.npz")
    synthetic_parameters().save(target)
    print(f"wrote {target}")
