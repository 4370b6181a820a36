"""The loop stepped once a reference cycle, with the detector, pump, controller and filter solved exactly
between edges and the oscillator phase integrated to give each fb edge."""

import math
import operator

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from model.divider import FRACTION_ONE, MODULUS_HIGH, MODULUS_LOW, SPREAD_INTEGER, Mash, Triangle
from model.parameters import INTEGER_MODULUS
from model.tuning import bank_code, interpolate, tunings

# largest move of a pump current over one interval, as a share of its value at vmid, and the shortest
# interval that this may ask for
SCALE_STEP = 0.05
SHORTEST_INTERVAL = 20e-12

CHANGES = ("integer", "fraction", "spread", "code", "cal", "fallback")

# The skew table is measured where the searched code gives the spread-off 3.5 GHz, whatever ratio or
# reference a run then uses.
TABLE_FREQUENCY = 3.5e9


def pump_side(levels, scale, centre, rail):
    """Levels and current shares of one side of the pump, from the level nearest vmid out to the level
    where its current first falls to zero, or to the rail, where it has no headroom left.

    Returns the levels in increasing order, the shares at them and that last level.
    """
    levels = np.asarray(levels, dtype=float)
    scale = np.asarray(scale, dtype=float)
    if rail < centre:
        levels, scale = levels[::-1], scale[::-1]
    outward = (levels - centre) * (rail - centre) > 0
    dead = np.nonzero(outward & (scale <= 0))[0]
    if dead.size and dead[0] > 0:
        last = dead[0]
        inner, outer = scale[last - 1], scale[last]
        limit = levels[last - 1] + (levels[last] - levels[last - 1]) * inner / (inner - outer) if inner > 0 \
            else levels[last - 1]
        levels = np.append(levels[:last], limit)
        scale = np.append(scale[:last], 0.0)
    else:
        limit = rail
        if levels[-1] == rail:
            scale = np.append(scale[:-1], 0.0)
        else:
            levels, scale = np.append(levels, rail), np.append(scale, 0.0)
    if rail < centre:
        levels, scale = levels[::-1], scale[::-1]
    return levels, scale, float(limit)


class Loop:
    """Sampled loop model.

    A step covers the time from the middle of one reference period to the middle of the next, so it
    holds the reference edge and, in lock, one fb edge (more when the loop runs fast, none when it runs
    slow). Times are absolute, with reference edge k at k / f_ref + ref_offset. The oscillator phase is
    counted in output cycles, and fb rises each time it reaches the next target, which grows by twice
    the divider modulus at every fb edge.
    """

    def __init__(self, params, code, fallback=False, ctrl=None, vb=None, phase_error=0.0,
                 integer=14, fraction=0, spread=False, frequency_offset=0.0, exact=False, sample=0):
        self.params = params
        self.curves = tunings(params)
        self.code = code
        self.fallback = fallback
        self.cal = False
        self.integer = integer
        self.fraction = fraction
        self.spread = spread
        self.triangle = Triangle()
        self.mash = Mash()

        # an exact divider counts the whole word each time, with no MASH and no quantisation
        self.exact = exact
        self.frequency_offset = frequency_offset

        self.period = 1.0 / params.f_ref
        self.vmid = params.centre
        self.cal_modes = {}

        # pump headroom against ctrl
        if params.out_levels:
            self.up_levels, self.up_shares, self.ctrl_top = pump_side(
                params.out_levels, params.up_scale, self.vmid, params.vdd)
            self.dn_levels, self.dn_shares, self.ctrl_bottom = pump_side(
                params.out_levels, params.dn_scale, self.vmid, 0.0)
        else:
            self.ctrl_top, self.ctrl_bottom = params.vdd, 0.0
        self.pump_vb_points = list(params.pump_vb)
        self.pump_cache = {}
        self.table_charge(sample)

        # fb's delay by the modulus of the count it starts, taken from that at the spread-off modulus
        self.delay_shift = {modulus: delay - params.fb_delay[INTEGER_MODULUS]
                            for modulus, delay in params.fb_delay.items()}
        self.earliest_shift = min([0.0, *self.delay_shift.values()])
        self.sent_modulus = None
        self.coming = None

        self.cycle = 0
        self.ref_offset = 0.0
        self.time = -self.period / 2
        self.open_cycle = False

        # filter, varactor bias and controller
        ctrl = self.vmid if ctrl is None else ctrl
        self.c1 = ctrl
        self.ctrl = ctrl
        self.varactor = ctrl
        self.vb = params.vb_floor if vb is None or fallback else vb
        self.push_vb = self.vb
        self.wide = self.vb >= params.wide_on

        # detector
        self.up = False
        self.dn = False
        self.reset_at = None
        self.up_rise = self.dn_rise = None
        self.xor_start = None
        self.xor_credited = 0.0
        self.dtheta = 0.0

        # oscillator phase and divider
        self.phase = 0.0
        self.target = 0.0
        self.last_fb = math.nan
        self.fb_edges = []
        self.ref_phase = math.nan
        self.phase_error = phase_error
        self.set_phase_error(phase_error)

    # detector and pump charge from the skew table

    def table_charge(self, sample):
        """Take the charge that the skew table gives beyond the model's own pump rule.

        Both are taken at the table's lock point (V_B on its floor, ctrl where the searched code gives
        the spread-off output), so the residual holds the pump's static offset and bend that the rule
        lacks. The loop adds it at each detector reset, scaled with the pump current there.
        """
        p = self.params
        self.skew_points, self.skew_residual = [], []
        if not p.skew_charge:
            return
        lock_ctrl = self.curves[bank_code(p, TABLE_FREQUENCY)].ctrl_for(TABLE_FREQUENCY)
        up, dn = self._side_currents(p.vb_floor, p.vb_floor, lock_ctrl)
        self.reference_current = up + dn
        rule = [up * (max(skew, 0.0) + p.reset_delay) - dn * (max(-skew, 0.0) + p.reset_delay) for skew in p.skew]
        self.skew_points = list(p.skew)
        self.skew_residual = [charge - own for charge, own in zip(p.skew_charge[sample], rule)]

    def _side_currents(self, push_vb, vb, ctrl):
        """UP and DN currents with both switched on, at the given V_B levels and ctrl."""
        key = (push_vb, vb)
        if key not in self.pump_cache:
            if len(self.pump_cache) > 64:
                self.pump_cache.clear()
            p = self.params
            self.pump_cache[key] = (interpolate(push_vb, self.pump_vb_points, p.pump_up),
                                    interpolate(vb, self.pump_vb_points, p.pump_dn))
        up, dn = self.pump_cache[key]
        if self.params.out_levels:
            up *= interpolate(ctrl, self.up_levels, self.up_shares)
            dn *= interpolate(ctrl, self.dn_levels, self.dn_shares)
        else:
            up *= ctrl < self.ctrl_top
            dn *= ctrl > self.ctrl_bottom
        return up, dn

    def _residual_charge(self):
        """Charge that the skew table adds at this reset, none with cal on.

        Beyond the table's skews the residual at its nearer end is held, because dropping it would step
        the pump's charge at the ends of the table by their residual.
        """
        if not self.skew_points or self.cal or self.up_rise is None or self.dn_rise is None:
            return 0.0
        skew = self.dn_rise - self.up_rise
        scale = sum(self._side_currents(self.push_vb, self.vb, self.ctrl)) / self.reference_current
        return interpolate(skew, self.skew_points, self.skew_residual) * scale

    # oscillator

    def tuning_input(self, ctrl, varactor):
        """The fast part of the gain is carried by the varactor bias lagging ctrl."""
        ratio = self.params.fast_gain_ratio
        return ratio * ctrl - (ratio - 1) * varactor

    def frequency(self):
        return self.curves[self.code].at(self.tuning_input(self.ctrl, self.varactor)) + self.frequency_offset

    def set_phase_error(self, error):
        """Place the oscillator phase so that the next fb edge comes `error` after the next reference edge,
        with UP driving the pump from the reference edge when fb is late."""
        ref_edge = self.cycle * self.period + self.ref_offset
        quiet = min(ref_edge, ref_edge + error) - self.time
        gain, _, voltages = self._span(0.0, quiet)
        if error > 0:
            saved = (self.ctrl, self.c1, self.varactor)
            self.ctrl, self.c1, self.varactor = voltages
            self.up = True
            gain += self._span(self._pump_current(), error)[0]
            self.up = False
            self.ctrl, self.c1, self.varactor = saved
        self.phase = self.target + self._edge_shift() * self.frequency() - gain
        self.phase_error = error

    def settle_filter(self, ctrl):
        self.c1 = self.ctrl = self.varactor = ctrl

    # filter and varactor over an interval with constant pump current

    def _resistance(self):
        return self.params.r_filter_wide if self.wide else self.params.r_filter

    def _trajectory(self, current, times):
        """ctrl, C1 and varactor voltages at the given times after the present moment."""
        p = self.params
        if self.cal and p.cal_resistance > 0:
            return self._cal_trajectory(times)
        c1, c2 = p.c1, p.c2_loop
        total = c1 + c2
        tau_filter = self._resistance() * c1 * c2 / total
        tau_varactor = p.varactor_tau
        if abs(tau_varactor / tau_filter - 1) < 1e-6:
            # the closed form divides by the difference of the two time constants
            tau_varactor *= 1 + 2e-6

        charge = c1 * self.c1 + c2 * self.ctrl
        difference = self.ctrl - self.c1
        difference_end = current * tau_filter / c2

        # ctrl is offset + slope * t + fading * exp(-t / tau_filter); the varactor bias lags it
        offset = (charge + c1 * difference_end) / total
        slope = current / total
        fading = c1 * (difference - difference_end) / total
        follow = fading / (1 - tau_varactor / tau_filter)
        lag = self.varactor - (offset - slope * tau_varactor + follow)

        ctrl_t, c1_t, varactor_t = [], [], []
        for time in times:
            decay = math.exp(-time / tau_filter)
            charge_t = charge + current * time
            difference_t = difference_end + (difference - difference_end) * decay
            ctrl_t.append((charge_t + c1 * difference_t) / total)
            c1_t.append((charge_t - c2 * difference_t) / total)
            varactor_t.append(offset + slope * (time - tau_varactor) + follow * decay
                              + lag * math.exp(-time / tau_varactor))
        return ctrl_t, c1_t, varactor_t

    def _cal_trajectory(self, times):
        """The filter and varactor bias charging from vmid through the cal resistance, pump off."""
        resistance = self._resistance()
        if resistance not in self.cal_modes:
            self.cal_modes[resistance] = self._cal_modes(resistance)
        network, modes = self.cal_modes[resistance]
        times = np.ravel(times)
        start = np.array([self.ctrl, self.c1, self.varactor]) - self.vmid
        if modes is None:
            states = np.array([expm(network * time) @ start for time in times])
        else:
            rates, vectors, inverse = modes
            states = ((vectors * np.exp(np.outer(times, rates))[:, None, :]) @ (inverse @ start)).real
        states = states + self.vmid
        return states[:, 0], states[:, 1], states[:, 2]

    def _cal_modes(self, resistance):
        """State matrix of the cal network and its modes, or None for the modes when the varactor's time
        constant comes so close to one of the filter's that the modes cannot be separated."""
        p = self.params
        network = np.array([
            [-(1 / p.cal_resistance + 1 / resistance) / p.c2_loop, 1 / (resistance * p.c2_loop), 0.0],
            [1 / (resistance * p.c1), -1 / (resistance * p.c1), 0.0],
            [1 / p.varactor_tau, 0.0, -1 / p.varactor_tau]])
        rates, vectors = np.linalg.eig(network)
        if np.linalg.cond(vectors) > 1e6:
            return network, None
        return network, (rates, vectors, np.linalg.inv(vectors))

    def _span(self, current, duration):
        """Output cycles gained over the duration (Simpson's rule on the tuning curve), the frequency at
        its end and the filter and varactor voltages there."""
        ctrl, c1, varactor = self._trajectory(current, (0.0, duration / 2, duration))
        curve = self.curves[self.code]
        frequency = [curve.at(self.tuning_input(level, bias)) + self.frequency_offset
                     for level, bias in zip(ctrl, varactor)]
        gain = duration * (frequency[0] + 4 * frequency[1] + frequency[2]) / 6
        return gain, frequency[2], (float(ctrl[2]), float(c1[2]), float(varactor[2]))

    def _apply(self, span, duration):
        gain, _, voltages = span
        self.ctrl, self.c1, self.varactor = voltages
        self.phase += gain
        self.time += duration

    def _run(self, current, duration):
        """Advance by the duration, or only up to the fb edge if it comes first; True on an fb edge.

        The count ends where the phase reaches its target, and fb follows by the divider's delay for the
        modulus, which the phase at the edge carries at the edge's own frequency.
        """
        span = self._span(current, duration)
        if self.phase + span[0] < self.target + self.earliest_shift * span[1]:
            self._apply(span, duration)
            return False
        shift = self._edge_shift()
        if self.phase + span[0] < self.target + shift * span[1]:
            self._apply(span, duration)
            return False
        frequency = self.frequency()
        moment = (self.target + shift * frequency - self.phase) / frequency
        for _ in range(2):
            moment = min(max(moment, 0.0), duration)
            span = self._span(current, moment)
            moment -= (self.phase + span[0] - self.target - shift * span[1]) / span[1]
        moment = min(max(moment, 0.0), duration)
        span = self._span(current, moment)
        self._apply(span, moment)
        self.phase = max(self.phase, self.target + shift * span[1])
        return True

    def _edge_shift(self):
        """fb's delay at the coming edge against that at the spread-off modulus.

        The delay follows the modulus that the edge loads. The model's own MASH is asked for it ahead
        of the edge without being clocked. A caller sends its modulus only after the edge, so there the
        modulus it sent last stands in.
        """
        if not self.delay_shift or self.exact:
            return 0.0
        if self.sent_modulus is not None:
            return self.delay_shift[self.sent_modulus]
        if self.coming is None:
            self.coming = self.mash.following(*self.word())
        return self.delay_shift[self.coming[0]]

    # detector, pump and controller

    def _pump_sides(self):
        """UP and DN currents at the present V_B, as with ctrl at vmid."""
        if self.cal:
            return 0.0, 0.0
        key = (self.push_vb, self.vb)
        if key not in self.pump_cache:
            self._side_currents(self.push_vb, self.vb, self.vmid)
        up, dn = self.pump_cache[key]
        return (up if self.up else 0.0), (dn if self.dn else 0.0)

    def _pump_current(self, ctrl=None):
        """Net current into the filter with ctrl at its present level or at the one given."""
        if self.cal or not (self.up or self.dn):
            return 0.0
        up, dn = self._side_currents(self.push_vb, self.vb, self.ctrl if ctrl is None else ctrl)
        return (up if self.up else 0.0) - (dn if self.dn else 0.0)

    def _pump_interval(self, duration):
        """The pump current for the interval ahead, taken at its start, and how long it may run.

        The interval ends early where ctrl reaches the level at which the current falls to zero, which
        is also returned, so that ctrl never passes it, or where the current would have moved by more
        than SCALE_STEP of its value at vmid.
        """
        current = self._pump_current()
        if current == 0.0 or duration <= 0.0:
            return current, duration, None
        limit = self.ctrl_top if current > 0 else self.ctrl_bottom

        def ctrl_at(time):
            return float(self._trajectory(current, (time,))[0][0])

        ctrl_end = ctrl_at(duration)
        if (ctrl_end - limit) * current > 0:
            return current, brentq(lambda time: ctrl_at(time) - limit, 0.0, duration, xtol=1e-16), limit
        if self.params.out_levels:
            change = abs(self._pump_current(ctrl_end) - current) / sum(self._pump_sides())
            if change > SCALE_STEP:
                duration = max(duration * SCALE_STEP / change, min(duration, SHORTEST_INTERVAL))
        return current, duration, None

    def _detector(self, up=None, dn=None, reset=False):
        was_xor = self.up != self.dn
        if reset:
            self.up = self.dn = False
            self.reset_at = None
        elif self.reset_at is None:
            if up and not self.up:
                self.up_rise = self.time
            if dn and not self.dn:
                self.dn_rise = self.time
            self.up = self.up or bool(up)
            self.dn = self.dn or bool(dn)
            if self.up and self.dn:
                self.reset_at = self.time + self.params.reset_delay
        is_xor = self.up != self.dn
        if is_xor and not was_xor:
            self.xor_start = self.time
            self.xor_credited = 0.0
        elif was_xor and not is_xor:
            self._credit_dtheta()
            self.xor_start = None

    def _credit_dtheta(self):
        """Delta-theta is asserted for the part of a lone UP or DN pulse beyond the blanking."""
        asserted = max(0.0, self.time - self.xor_start - self.params.blanking)
        self.dtheta += asserted - self.xor_credited
        self.xor_credited = asserted

    def _load(self, modulus):
        """Count the next fb edge after `modulus` divider cycles, from the model's own MASH when None, or
        after the whole word when the divider is exact."""
        coming, self.coming = self.coming, None
        if modulus is None and self.exact:
            integer, fraction = self.word()
            modulus = integer + fraction / FRACTION_ONE
        elif modulus is None and coming is not None:
            modulus, state = coming
            self.mash.accumulator1, self.mash.accumulator2, self.mash.carry2_delayed = state
        elif modulus is None:
            modulus = self.mash.next(*self.word())
        else:
            modulus = operator.index(modulus)
            self.sent_modulus = modulus
        if not MODULUS_LOW <= modulus <= MODULUS_HIGH:
            raise ValueError(f"modulus {modulus} at {self.time * 1e9:.3f} ns lies outside the divider's "
                             f"{MODULUS_LOW} to {MODULUS_HIGH}")
        if self.delay_shift and not self.exact and modulus not in self.delay_shift:
            raise ValueError(f"fb_delay has no delay for modulus {modulus}")
        self.target += 2 * modulus

    def word(self):
        if self.spread:
            return SPREAD_INTEGER, self.triangle.fraction
        return self.integer, self.fraction

    def _controller(self, duration):
        p = self.params
        if self.fallback and p.pin_tau > 0:
            self.vb = p.vb_floor + (self.vb - p.vb_floor) * math.exp(-duration / p.pin_tau)
        elif self.fallback:
            self.vb = p.vb_floor
        else:
            if self.vb < p.vb_clamp:
                charge = float(np.interp(self.vb, p.charge_vb, p.charge_current)) * self.dtheta
                self.vb += charge / p.c_bw
            self.vb = p.vb_floor + (self.vb - p.vb_floor) * math.exp(-duration / (p.r_bw * p.c_bw))
            self.vb = min(self.vb, p.vb_clamp)
        if p.push_tau > 0:
            self.push_vb = self.vb + (self.push_vb - self.vb) * math.exp(-duration / p.push_tau)
        else:
            self.push_vb = self.vb
        if self.vb >= p.wide_on:
            self.wide = True
        elif self.vb <= p.wide_off:
            self.wide = False
        self.dtheta = 0.0

    # one reference cycle

    def edges(self, reference=True, **changes):
        """Run to the middle of the next reference period, yielding the time of each fb edge as it comes.

        The caller sends back the modulus loaded at that edge, or None for the model's own MASH and
        triangle. Without a reference edge the detector sees fb alone, as with a stopped reference.
        Changes (integer, fraction, spread, code, cal, fallback) left as None keep their present value.
        The generator must be run to its end before the next cycle starts.
        """
        unknown = set(changes) - set(CHANGES)
        if unknown:
            raise TypeError(f"unknown changes {sorted(unknown)}, expected some of {', '.join(CHANGES)}")
        if self.open_cycle:
            raise RuntimeError(f"cycle {self.cycle} was started and never run to its end")
        for name, value in changes.items():
            if value is not None:
                setattr(self, name, value)
        self.open_cycle = True
        return self._cycle(reference)

    def _cycle(self, reference):
        start = self.time
        ref_edge = self.cycle * self.period + self.ref_offset
        end = ref_edge + self.period / 2
        ref_pending = reference
        self.fb_edges = []
        while self.time < end:
            events = [(end, "end")]
            if ref_pending:
                events.append((ref_edge, "ref"))
            if self.reset_at is not None:
                events.append((self.reset_at, "reset"))
            moment, kind = min(events)
            current, length, limit = self._pump_interval(moment - self.time)
            if length < moment - self.time:
                moment, kind = self.time + length, "pump"
            if self._run(current, moment - self.time):
                self.last_fb = self.time
                self.fb_edges.append(self.time)
                self._detector(dn=True)
                self._load((yield self.time))
                continue
            self.time = moment
            if kind == "pump":
                if limit is not None:
                    self.ctrl = limit
            elif kind == "ref":
                self.ref_phase = self.phase
                self._detector(up=True)
                ref_pending = False
            elif kind == "reset":
                self.ctrl += self._residual_charge() / self.params.c2_loop
                self._detector(reset=True)
            else:
                break

        if self.xor_start is not None:
            self._credit_dtheta()
        self._controller(self.time - start)
        if self.cal and self.params.cal_resistance == 0:
            self.settle_filter(self.vmid)
        if self.spread:
            self.triangle.advance()
        if self.fb_edges:
            self.phase_error = self.fb_edges[-1] - ref_edge
        self.cycle += 1
        self.open_cycle = False

    def step(self, reference=True, **changes):
        """One cycle of edges() on the model's own MASH. Returns the time of its last fb edge, NaN when
        it has none, and leaves every edge of the cycle in fb_edges."""
        for _ in self.edges(reference, **changes):
            pass
        return self.fb_edges[-1] if self.fb_edges else math.nan

    # state

    @property
    def c2(self):
        return self.ctrl

    @c2.setter
    def c2(self, value):
        self.ctrl = value

    def state(self):
        return {"ctrl": self.ctrl, "c1": self.c1, "varactor": self.varactor, "vb": self.vb, "wide": self.wide,
                "push_vb": self.push_vb, "phase_error": self.phase_error, "code": self.code}

    def set_state(self, **values):
        """Set any of the keys that state() returns. A phase error read from state() is that of the step
        just run, while one set here is that of the step to come, and is placed after the voltages."""
        for name in ("code", "ctrl", "c1", "varactor", "vb", "wide", "push_vb"):
            if name in values:
                setattr(self, name, values[name])
        if "vb" in values and "wide" not in values:
            self.wide = self.vb >= self.params.wide_on
        if "vb" in values and "push_vb" not in values:
            self.push_vb = self.vb
        if "phase_error" in values:
            self.set_phase_error(values["phase_error"])
