"""Parameter sets moved by a process spread, and the pump currents that meet the bandwidth targets."""

import numpy as np
from scipy.optimize import brentq

from model.linear import linear_figures
from model.nominal import nominal


def scaled(params, kvco=1.0, resistance=1.0, capacitance=1.0, current=1.0):
    """The parameter set with every Kvco, kit resistor, kit capacitor and pump current scaled.

    Kvco scales each code's curve about its value at the window centre, so the codes keep their places.
    """
    centre = float(np.mean(params.window))
    tuning = {}
    for code, curve in params.tuning.items():
        frequency = np.asarray(curve["frequency"])
        middle = np.interp(centre, curve["ctrl"], frequency)
        tuning[code] = {"ctrl": curve["ctrl"], "frequency": (middle + kvco * (frequency - middle)).tolist()}
    return params.replace(
        tuning=tuning,
        r_filter=params.r_filter * resistance, r_filter_wide=params.r_filter_wide * resistance,
        r_bw=params.r_bw * resistance,
        c1=params.c1 * capacitance, c2=params.c2 * capacitance, c_bw=params.c_bw * capacitance,
        c2_ctrl=None if params.c2_ctrl is None else params.c2_ctrl * capacitance,
        pump_up=(np.asarray(params.pump_up) * current).tolist(),
        pump_dn=(np.asarray(params.pump_dn) * current).tolist(),
    )


def floor_for_fallback_bandwidth(target=0.5e6):
    """Floor current of the nominal set that puts the fallback bandwidth at the lock point on target."""
    def miss(floor):
        return linear_figures(nominal(floor, 5 * floor))["bw_fallback_mhz"] * 1e6 - target
    return brentq(miss, 5e-6, 100e-6, xtol=1e-8)


def clamp_ratio_for_adaptive_bandwidth(floor, limit=1.8e6, kvco=1.2, capacitance=0.9):
    """Largest clamp-to-floor current ratio of the nominal set whose worst adaptive bandwidth over the
    window stays under the limit with Kvco and C moved as given."""
    def miss(ratio):
        params = scaled(nominal(floor, ratio * floor), kvco=kvco, capacitance=capacitance)
        return linear_figures(params)["bw_adaptive_mhz"] * 1e6 - limit
    return brentq(miss, 1.5, 20.0, xtol=1e-3)
