"""Nominal parameter set at typical, from the loop budget of the architecture rather than a measurement."""

import numpy as np

from model.parameters import LoopParameters

CENTRE = 0.57
BANK_STEP = 66e6
KVCO_CENTRE = 410e6

# The varactor curve flattens towards the window edges, so the tanh width is chosen to give about half
# the centre slope there, as the oscillator bench shows for the outer codes.
TANH_WIDTH = 0.33


def tuning_curve(code, ctrl):
    centre_frequency = 3.5e9 + (3 - code) * BANK_STEP
    slope = KVCO_CENTRE * (centre_frequency / 3.5e9) ** 2
    return centre_frequency + slope * TANH_WIDTH * np.tanh((ctrl - CENTRE) / TANH_WIDTH)


def nominal(floor_current=26e-6, clamp_current=130e-6):
    ctrl = np.round(np.linspace(0.30, 0.84, 10), 3)
    tuning = {code: {"ctrl": ctrl.tolist(), "frequency": tuning_curve(code, ctrl).tolist()} for code in range(8)}

    # pump device in saturation, square law through the floor and clamp points
    vb_floor, vb_clamp = 0.40, 0.70
    threshold = (vb_clamp - vb_floor * np.sqrt(clamp_current / floor_current)) / (
        1 - np.sqrt(clamp_current / floor_current))
    pump_vb = np.round(np.linspace(vb_floor, vb_clamp, 7), 3)
    pump = floor_current * ((pump_vb - threshold) / (vb_floor - threshold)) ** 2

    # C_BW charges from the supply through 2.1 kOhm and a switch
    charge = (1.2 - 0.05 - pump_vb) / 2.1e3

    return LoopParameters(
        corner="typical", vdd=1.2, f_ref=125e6, ratio=28.0,
        tuning=tuning, fast_gain_ratio=1.3, varactor_tau=25e-9,
        pump_vb=pump_vb.tolist(), pump_up=pump.tolist(), pump_dn=pump.tolist(),
        vb_floor=vb_floor, vb_clamp=vb_clamp, wide_on=0.56, wide_off=0.54,
        charge_vb=pump_vb.tolist(), charge_current=charge.tolist(),
        c_bw=12e-12, r_bw=2.8e-6 / 12e-12,
        r_filter=8e3, r_filter_wide=4.2e3, c1=90e-12, c2=4.5e-12,
        reset_delay=150e-12, blanking=150e-12, window=[0.30, 0.84],
    )
