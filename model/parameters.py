"""Loop parameters at one corner, as measured by the model bench or written by hand, all in SI units."""

import dataclasses
import json

import numpy as np

from model.divider import MODULUS_HIGH, MODULUS_LOW

# the divider's modulus with spread off, at which fb keeps the model's timing
INTEGER_MODULUS = 14


@dataclasses.dataclass
class LoopParameters:
    corner: str
    vdd: float
    f_ref: float
    ratio: float

    # oscillator: DC tuning of the 3.5 GHz output per bank code, and the varactor bias network
    tuning: dict
    fast_gain_ratio: float
    varactor_tau: float

    # pump currents against V_B
    pump_vb: list
    pump_up: list
    pump_dn: list

    # bandwidth controller
    vb_floor: float
    vb_clamp: float
    wide_on: float
    wide_off: float
    charge_vb: list
    charge_current: list
    c_bw: float
    r_bw: float

    # filter
    r_filter: float
    r_filter_wide: float
    c1: float
    c2: float

    # detector
    reset_delay: float
    blanking: float

    window: list = dataclasses.field(default_factory=lambda: [0.30, 0.84])

    # the push current follows V_B through the replica amplifier with this time constant
    push_tau: float = 0.0

    # fallback pulls V_B to the floor with this time constant, at once when zero
    pin_tau: float = 0.0

    # UP and DN currents against ctrl, as shares of their values with ctrl at vmid
    out_levels: list = dataclasses.field(default_factory=list)
    up_scale: list = dataclasses.field(default_factory=list)
    dn_scale: list = dataclasses.field(default_factory=list)

    # cal holds ctrl at vmid (the window centre when None) through this resistance, at once when zero
    vmid: float = None
    cal_resistance: float = 0.0

    # detector and pump charge into ctrl over a reference cycle against skew (fb minus refclk), at
    # the lock point with V_B on its floor: no mismatch first, then the pfdcp bench's samples
    skew: list = dataclasses.field(default_factory=list)
    skew_charge: list = dataclasses.field(default_factory=list)

    # delay from the divider input edge that ends a count to fb's edge, by modulus
    fb_delay: dict = dataclasses.field(default_factory=dict)

    # small-signal capacitance at ctrl with the filter's C2, the varactors and the pump on it, none when unmeasured
    c2_ctrl: float = None

    def __post_init__(self):
        self.tuning = {
            int(code): {"ctrl": [float(v) for v in curve["ctrl"]], "frequency": [float(f) for f in curve["frequency"]]}
            for code, curve in self.tuning.items()
        }
        for name in ("pump_vb", "pump_up", "pump_dn", "charge_vb", "charge_current", "window",
                     "out_levels", "up_scale", "dn_scale", "skew"):
            setattr(self, name, [float(v) for v in np.ravel(getattr(self, name))])
        if self.vmid is not None:
            self.vmid = float(self.vmid)
        self.skew_charge = [[float(q) for q in sample] for sample in self.skew_charge]
        self.fb_delay = {int(modulus): float(delay) for modulus, delay in self.fb_delay.items()}
        if self.c2_ctrl is not None:
            self.c2_ctrl = float(self.c2_ctrl)
        self.check()

    @property
    def c2_loop(self):
        """C2 as the loop sees it: the measured capacitance at ctrl when there is one, else the filter's."""
        return self.c2 if self.c2_ctrl is None else self.c2_ctrl

    @property
    def centre(self):
        """The ctrl that cal holds: vmid, or the window centre when it is not given."""
        return float(np.mean(self.window)) if self.vmid is None else self.vmid

    def check(self):
        """Refuse a parameter set that the model cannot use."""
        for code, curve in self.tuning.items():
            ctrl = np.asarray(curve["ctrl"])
            frequency = np.asarray(curve["frequency"])
            if ctrl.size < 4 or ctrl.size != frequency.size:
                raise ValueError(f"code {code}: the tuning curve needs at least 4 equal-length points")
            if np.any(np.diff(ctrl) <= 0):
                raise ValueError(f"code {code}: ctrl must increase along the tuning curve")
        for name in ("pump_vb", "charge_vb"):
            if np.any(np.diff(getattr(self, name)) <= 0):
                raise ValueError(f"{name} must increase")
        if not (len(self.pump_vb) == len(self.pump_up) == len(self.pump_dn)):
            raise ValueError("pump tables must have equal lengths")
        if len(self.charge_vb) != len(self.charge_current):
            raise ValueError("charge tables must have equal lengths")
        values = [getattr(self, field.name) for field in dataclasses.fields(self)
                  if isinstance(getattr(self, field.name), float)]
        values += self.skew + [charge for sample in self.skew_charge for charge in sample]
        values += list(self.fb_delay.values())
        if not np.all(np.isfinite(values)):
            raise ValueError("a parameter is not finite")
        if not self.vb_floor < self.wide_off <= self.wide_on < self.vb_clamp:
            raise ValueError("V_B levels must run floor < wide_off <= wide_on < clamp")
        if self.pin_tau < 0 or self.cal_resistance < 0:
            raise ValueError("pin_tau and cal_resistance must not be negative")
        if not self.window[0] < self.centre < self.window[1]:
            raise ValueError("vmid must lie inside the window")
        if not (len(self.out_levels) == len(self.up_scale) == len(self.dn_scale)):
            raise ValueError("out_levels, up_scale and dn_scale must have equal lengths")
        if self.skew_charge and (len(self.skew) < 2 or np.any(np.diff(self.skew) <= 0)
                                 or any(len(sample) != len(self.skew) for sample in self.skew_charge)):
            raise ValueError("skew must increase, and every skew_charge sample must hold one charge a skew")
        if self.skew and not self.skew_charge:
            raise ValueError("skew is given without skew_charge")
        if self.fb_delay and set(self.fb_delay) != set(range(MODULUS_LOW, MODULUS_HIGH + 1)):
            raise ValueError(f"fb_delay must hold one delay for each modulus {MODULUS_LOW} to {MODULUS_HIGH}")
        if self.c2_ctrl is not None and not self.c2_ctrl > 0:
            raise ValueError("c2_ctrl must be positive")
        if self.out_levels:
            levels = np.asarray(self.out_levels)
            scales = np.concatenate([self.up_scale, self.dn_scale])
            if levels.size < 2 or np.any(np.diff(levels) <= 0):
                raise ValueError("out_levels must increase and hold two levels or more")
            if levels[0] < 0 or levels[-1] > self.vdd:
                raise ValueError("out_levels must lie within the rails")
            if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(scales)):
                raise ValueError("a pump scale is not finite")
            if not levels[0] <= self.centre <= levels[-1]:
                raise ValueError("out_levels must span vmid")

    def to_json(self, path):
        with open(path, "w") as file:
            json.dump(self.as_dict(), file, indent=1)

    def as_dict(self):
        data = dataclasses.asdict(self)
        data["tuning"] = {str(code): curve for code, curve in data["tuning"].items()}
        data["fb_delay"] = {str(modulus): delay for modulus, delay in data["fb_delay"].items()}
        return data

    @classmethod
    def from_json(cls, path):
        with open(path) as file:
            data = json.load(file)
        return cls(**data)

    def replace(self, **changes):
        data = self.as_dict()
        data.update(changes)
        return LoopParameters(**data)
