import numpy as np

from benches import power
from benches.plan import PERIOD


def test_every_block_of_the_core_gets_its_own_supply_port(tmp_path):
    path, blocks = power.metered_core(tmp_path)
    text = path.read_text()
    header = next(line for line in text.split("\n") if line.startswith(".subckt"))
    assert header.split()[1] == "kentri_core_metered"
    assert header.split()[-len(blocks):] == [f"vdd_{block}" for block in blocks]
    assert {"vco", "divide_by_2", "charge_pump", "bias"} <= set(blocks)
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("x") and words[-1] in blocks:
            assert words[-3] == f"vdd_{words[-1]}"
    assert ".ends kentri_core_metered" in text


def test_the_mash_starts_after_its_reset_and_averages_the_centre_word():
    moduli = power.mash_moduli(4000)
    assert np.all(moduli[:power.RESET_PERIODS] == 14)
    running = moduli[power.RESET_PERIODS:]
    assert set(np.unique(running)) <= {12, 13, 14, 15}
    assert abs(running.mean() - power.MODULUS) < 1e-3


def test_the_quantisation_phase_of_the_centre_word_stays_bounded():
    moduli = power.mash_moduli(400)[power.RESET_PERIODS:]
    phase = power.quantisation_phase(moduli)
    assert np.ptp(phase) < 3 * 2 / power.F_SPREAD
    assert abs(phase[1] - (2 * moduli[0] / power.F_SPREAD - PERIOD)) < 1e-18
