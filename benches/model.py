#!/usr/bin/env python3
"""Model bench: the loop model's parameters from block runs at the corner, then the model's figures."""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blockruns as runs  # noqa: E402
from benches.blockruns import BenchError  # noqa: E402
from benches.plan import CODES  # noqa: E402
from kentri import raw, spice  # noqa: E402
from kentri.measure import MeasureError  # noqa: E402


def measure(settings, folder):
    bias = runs.bias_point(settings, folder)
    vdd = float(settings["vdd"])
    groups = {f"tune_{code}_{round(ctrl * 100):02d}": [(0, code, ctrl)]
              for code in CODES for ctrl in runs.TUNE_LEVELS}

    # the end codes are also measured with ctrl at the rails
    for code in (min(CODES), max(CODES)):
        for ctrl in (0.0, vdd):
            groups[f"tune_{code}_{round(ctrl * 100):02d}"] = [(0, code, ctrl)]
    decks = {name: runs.tuning_deck(settings, bias, group, f"tuning, code {group[0][1]} at {group[0][2]:.2f} V")
             for name, group in groups.items()}
    decks.update(runs.loop_decks(settings, bias))
    results = {name: runs.run_ngspice(deck, folder, name) for name, deck in decks.items()}
    curves = runs.tuning_curves([results[name][0] for name in groups], list(groups.values()))
    values, extra = runs.loop_values(settings, bias, results, curves)

    # charge tables for the spur budget
    tables, more = runs.tables(settings, bias, folder, curves, values["c2"])
    values.update(tables)
    extra.update(more)
    return values, extra


def kvco_near(curve, ctrl):
    x, y = np.asarray(curve["ctrl"]), np.asarray(curve["frequency"])
    index = int(np.clip(np.searchsorted(x, ctrl) - 1, 0, len(x) - 2))
    return (y[index + 1] - y[index]) / (x[index + 1] - x[index])


def report(parameters, extra):
    code3 = parameters["tuning"][3]
    figures = {
        "kvco_dc_code3_mhz_v": kvco_near(code3, 0.57) / 1e6,
        "f_code3_vmid_ghz": float(np.interp(0.57, code3["ctrl"], code3["frequency"])) / 1e9,
        "fast_gain_ratio": parameters["fast_gain_ratio"],
        "varactor_tau_ns": parameters["varactor_tau"] * 1e9,
        "pump_floor_ua": (parameters["pump_up"][0] + parameters["pump_dn"][0]) / 2 * 1e6,
        "pump_clamp_ua": (parameters["pump_up"][-1] + parameters["pump_dn"][-1]) / 2 * 1e6,
        "vb_floor_v": parameters["vb_floor"],
        "vb_rest_v": extra["vb_rest"],
        "vb_clamp_v": parameters["vb_clamp"],
        "vb_clamp_dc_v": extra["vb_clamp_dc"],
        "vb_peak_v": extra["vb_peak"],
        "vb_overshoot_mv": (extra["vb_peak"] - extra["vb_clamp_dc"]) * 1e3,
        "pin_settle_ns": extra["pin_settle"] * 1e9,
        "pin_tau_ns": parameters["pin_tau"] * 1e9,
        "floor_shift_mv": extra["floor_shift"] * 1e3,
        "wide_on_v": parameters["wide_on"],
        "wide_off_v": parameters["wide_off"],
        "charge_floor_ua": parameters["charge_current"][0] * 1e6,
        "tau_bw_us": extra["tau_bw"] * 1e6,
        "c_bw_pf": parameters["c_bw"] * 1e12,
        "r_bw_kohm": parameters["r_bw"] / 1e3,
        "r_filter_kohm": parameters["r_filter"] / 1e3,
        "r_filter_wide_kohm": parameters["r_filter_wide"] / 1e3,
        "c1_pf": parameters["c1"] * 1e12,
        "c2_pf": parameters["c2"] * 1e12,
        "reset_delay_ps": parameters["reset_delay"] * 1e12,
        "blanking_ps": parameters["blanking"] * 1e12,
        "blanking_spread_ps": extra["blanking_spread"] * 1e12,
        "push_tau_ns": parameters["push_tau"] * 1e9,
        "ctrl_high_limit_v": extra["ctrl_high_limit"],
        "ctrl_low_limit_v": extra["ctrl_low_limit"],
        "vmid_v": parameters["vmid"],
        "cal_resistance_kohm": parameters["cal_resistance"] / 1e3,
        "f_code0_top_ghz": parameters["tuning"][0]["frequency"][-1] / 1e9,
        "f_code7_bottom_ghz": parameters["tuning"][7]["frequency"][0] / 1e9,
    }
    figures.update(runs.table_figures(parameters, extra))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def main():
    settings = runs.environment()
    folder = Path(settings["dir"])

    values, extra = measure(settings, folder)
    try:
        from model.parameters import LoopParameters
    except ImportError as error:
        raise BenchError(f"the parameters are measured, but model.parameters does not import: {error}") from None
    parameters = LoopParameters(**values)
    parameters.to_json(folder / "parameters.json")
    report(values, extra)
    print(f"cpu_minutes_blocks = {runs.children_cpu():.2f}")

    try:
        from model import figures
        from model.spurs import spread_spurs
    except ImportError as error:
        raise BenchError(f"the parameters are written, but the model does not import: {error}") from None
    for name, value in figures(parameters).items():
        print(f"{name} = {value:.4f}")

    # Without the skew table the model would only read back its own pump rule, so the spur figures are
    # left out and their row fails.
    if parameters.skew_charge:
        for name, value in spread_spurs(parameters).items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    else:
        print("no skew table in the parameters, so the spread spur figures are not printed")

    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_minutes = {runs.children_cpu() + (own.ru_utime + own.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, MeasureError, raw.RawError, ValueError) as error:
        print(f"Error: {error}")
        sys.exit(1)
