"""The phase-domain oscillator alone at fixed ctrl, with fb near the reference as it lies in lock."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import phasedomain  # noqa: E402
from kentri import measure, spice  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
F_REF = 125e6
PERIOD = 1 / F_REF
FIRST_EDGE = 2e-9
CYCLES = 200
VDD = 1.2
LAGS = (0.0, 20e-12, -20e-12, 40e-12, -40e-12)


def deck(lag):
    stop = FIRST_EDGE + (CYCLES + 0.5) * PERIOD
    edges = FIRST_EDGE + PERIOD * np.arange(CYCLES + 1)
    lines = ["* phase-domain oscillator at fixed ctrl",
             f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt",
             f".lib {MODELS / 'cornerCAP.lib'} cap_typ",
             f".include {PDK / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}",
             f".include {ROOT / 'circuits/modulus_counter.sp'}",
             f".include {ROOT / phasedomain.MODEL}",
             f"vdd vdd 0 {VDD}",
             f"vref ref_source 0 pulse(0 {VDD} {FIRST_EDGE - 25e-12:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
             "xref_drive refclk ref_source vdd 0 sg13g2_buf_1",
             "xwire_ref refclk 0 cparasitic c=20f",
             "vctrl ctrl 0 0.57",
             f"xosc ctrl fb vdd 0 phase_oscillator fref={F_REF:g} ratio=28 f0=3.5g vcenter=0.57 kdc=430meg "
             f"kfast=330meg tau=16n start={FIRST_EDGE + lag:.6e} edge=50p",
             "xwire_fb fb 0 cparasitic c=20f"]
    lines += phasedomain.edge_guard(edges, PERIOD)
    lines += [".options method=trap chgtol=1e-15 trtol=10",
              f".save v(refclk) v(fb) v({phasedomain.lead_node('xosc')})",
              f".tran 10p {stop:.6e} 0 1n",
              ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("phase_domain")
    osdi = PDK / "libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" +
                                       "".join(f"osdi {osdi / name}.osdi\n" for name in ("psp103", "psp103_nqs")))
    # one ngspice process a lag, side by side
    with ThreadPoolExecutor(len(LAGS)) as pool:
        done = pool.map(lambda lag: spice.run(deck(lag), folder, f"lag{round(lag * 1e12):+d}")[0], LAGS)
        return dict(zip(LAGS, done))


def waveform_delays(vectors):
    time = vectors["time"]
    ref = measure.crossings(time, vectors["v(refclk)"], VDD / 2)
    fb = measure.crossings(time, vectors["v(fb)"], VDD / 2)
    assert len(ref) == CYCLES + 1
    return measure._nearest(fb, ref) - ref, fb


def test_fb_edges_hold_their_place_near_the_reference(runs):
    # The detector sees the reference's kit buffer and fb's driver, whose difference is one constant for every lag.
    errors = np.concatenate([waveform_delays(vectors)[0] - lag for lag, vectors in runs.items()])
    assert np.ptp(errors) < 1e-12


def test_fb_frequency_is_the_reference_frequency(runs):
    for vectors in runs.values():
        _, fb = waveform_delays(vectors)
        assert abs((fb[-1] - fb[0]) / (len(fb) - 1) / PERIOD - 1) < 1e-6


def test_phase_node_reads_the_lag(runs):
    edges = FIRST_EDGE + PERIOD * np.arange(CYCLES + 1)
    for lag, vectors in runs.items():
        fb = phasedomain.fb_edges(vectors, "xosc", FIRST_EDGE + lag, F_REF)
        delays = measure._nearest(fb, edges) - edges
        assert np.max(np.abs(delays - lag)) < 1e-12
        assert abs((fb[-1] - fb[0]) / (len(fb) - 1) / PERIOD - 1) < 1e-6
