import math

import pytest

from whetra import chain_noise

LOG = """Circuit: * whetra decision chain noise
margin xdet.xm1a.msky130_fd_pr__nfet_01v8 0.81
margin xpre.xma.msky130_fd_pr__nfet_01v8_lvt 0.42
smallest margin at xpre.xma.msky130_fd_pr__nfet_01v8_lvt
estimate from .noise, held difference of two samples 150 ns apart
env_noise_rel = 2.5e-4
chain_noise_mv = 0.80
env_noise_rel_move1 = 2.1e-4
chain_noise_mv_move1 = 0.70
chain_bw_mhz = 3.8
chain_margin_mv = 167.8
"""


def test_parse_log_reads_every_figure():
    figures = chain_noise.parse_log(LOG)
    assert figures["env_noise_rel"] == pytest.approx(2.5e-4)
    assert figures["chain_noise_mv"] == pytest.approx(0.80)
    assert figures["env_noise_rel_move1"] == pytest.approx(2.1e-4)
    assert figures["chain_noise_mv_move1"] == pytest.approx(0.70)
    assert figures["chain_bw_mhz"] == pytest.approx(3.8)
    assert figures["chain_margin_mv"] == pytest.approx(167.8)
    assert figures["margin_device"] == "xpre.xma.msky130_fd_pr__nfet_01v8_lvt"


def test_parse_log_keeps_a_negative_margin():
    figures = chain_noise.parse_log(LOG.replace("167.8", "-40.5"))
    assert figures["chain_margin_mv"] == pytest.approx(-40.5)


@pytest.mark.parametrize("name", chain_noise.FIGURES)
def test_parse_log_missing_figure_fails(name):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(name))
    with pytest.raises(chain_noise.ChainNoiseError):
        chain_noise.parse_log(text)


def test_parse_log_garbled_figure_fails():
    with pytest.raises(chain_noise.ChainNoiseError):
        chain_noise.parse_log(LOG.replace("chain_noise_mv = 0.80", "chain_noise_mv = 0.8O"))


def test_parse_log_empty_value_fails():
    with pytest.raises(chain_noise.ChainNoiseError):
        chain_noise.parse_log(LOG.replace("chain_bw_mhz = 3.8", "chain_bw_mhz = "))


def test_parse_log_nan_fails():
    with pytest.raises(chain_noise.ChainNoiseError):
        chain_noise.parse_log(LOG.replace("2.5e-4", "nan"))


def test_parse_log_twice_printed_figure_fails():
    with pytest.raises(chain_noise.ChainNoiseError):
        chain_noise.parse_log(LOG + "chain_noise_mv = 0.9\n")


def test_parse_log_without_margin_device_fails():
    text = LOG.replace("smallest margin at xpre.xma.msky130_fd_pr__nfet_01v8_lvt\n", "")
    with pytest.raises(chain_noise.ChainNoiseError):
        chain_noise.parse_log(text)


def test_parse_log_zero_noise_fails():
    with pytest.raises(chain_noise.ChainNoiseError):
        chain_noise.parse_log(LOG.replace("chain_noise_mv = 0.80", "chain_noise_mv = 0"))


def test_relative_step_known_answers():
    assert chain_noise.relative_step(0.010) == pytest.approx(1.1520e-3, rel=1e-4)
    assert chain_noise.relative_step(0.006) == pytest.approx(6.910e-4, rel=1e-3)
    assert chain_noise.relative_step(20.0) == pytest.approx(9.0)
    assert chain_noise.relative_step(-6.0206) == pytest.approx(-0.5, rel=1e-4)


def test_relative_step_zero_fails():
    with pytest.raises(chain_noise.ChainNoiseError):
        chain_noise.relative_step(0.0)


def test_held_noise_known_answer():
    # 20 dB is a relative step of 9, so the conversion is 1 mV per unit and the
    # envelope term is 3 mV against 4 mV of chain noise.
    assert chain_noise.held_noise_mv(9.0, 20.0, 3.0, 4.0) == pytest.approx(5.0)


def test_noise_ratio_known_answer():
    # 8 mV for 0.010 dB is 6.944 V a unit; 2.5e-4 of it is 1.736 mV, with
    # 0.8 mV of chain noise 1.912 mV in all.
    conversion = 8.0 / (10 ** (0.010 / 20) - 1)
    noise = math.hypot(conversion * 2.5e-4, 0.8)
    assert chain_noise.noise_ratio(8.0, 0.010, 2.5e-4, 0.8) == pytest.approx(8.0 / noise)
    assert chain_noise.noise_ratio(8.0, 0.010, 2.5e-4, 0.8) == pytest.approx(4.185, rel=1e-3)


def test_noise_ratio_chain_noise_alone():
    assert chain_noise.noise_ratio(6.0, 0.006, 0.0, 2.0) == pytest.approx(3.0)


def test_noise_ratio_envelope_noise_alone_is_step_over_noise():
    step = 10 ** (0.010 / 20) - 1
    assert chain_noise.noise_ratio(5.0, 0.010, 3e-4, 0.0) == pytest.approx(step / 3e-4)


def test_noise_ratio_keeps_the_sign_of_a_wrong_move():
    assert chain_noise.noise_ratio(-8.0, 0.010, 2.5e-4, 0.8) == pytest.approx(-4.185, rel=1e-3)


def test_noise_ratio_negative_noise_fails():
    with pytest.raises(chain_noise.ChainNoiseError):
        chain_noise.noise_ratio(8.0, 0.010, -2.5e-4, 0.8)


def test_noise_ratio_noiseless_fails():
    with pytest.raises(chain_noise.ChainNoiseError):
        chain_noise.noise_ratio(8.0, 0.010, 0.0, 0.0)


def test_noise_ratio_nan_fails():
    with pytest.raises(chain_noise.ChainNoiseError):
        chain_noise.noise_ratio(float("nan"), 0.010, 2.5e-4, 0.8)


def test_worst_ratio_in_both_orders():
    assert chain_noise.worst_ratio({"move1": 3.4, "move2": 2.1}) == ("move2", 2.1)
    assert chain_noise.worst_ratio({"move1": 2.1, "move2": 3.4}) == ("move1", 2.1)


def test_worst_ratio_empty_fails():
    with pytest.raises(chain_noise.ChainNoiseError):
        chain_noise.worst_ratio({})
