"""Noise of the held difference, from the decision chain's .noise deck.

The deck (bench/chain_noise.sp) prints the figures below. These are estimates
from .noise: ngspice has no periodic noise analysis and its devices are
silent in transient.
"""

import math
import re

FIGURES = ("env_noise_rel", "chain_noise_mv", "env_noise_rel_move1", "chain_noise_mv_move1",
           "chain_bw_mhz", "chain_margin_mv")
FIGURE = re.compile(r"^([a-z_0-9]+)\s*=\s*(.*?)\s*$")
MARGIN = re.compile(r"^smallest margin at (\S+)\s*$")


class ChainNoiseError(ValueError):
    """A log or an input that gives no usable noise figure."""


def parse_log(log):
    """The deck's figures and the device of smallest margin, from its log."""
    figures = {}
    device = None
    for line in log.splitlines():
        text = line.strip()
        margin = MARGIN.match(text)
        if margin:
            device = margin.group(1)
            continue
        match = FIGURE.match(text)
        if not match or match.group(1) not in FIGURES:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise ChainNoiseError(f"garbled figure: {text!r}") from None
        if not math.isfinite(value):
            raise ChainNoiseError(f"figure not finite: {text!r}")
        if name in figures:
            raise ChainNoiseError(f"figure printed twice: {name}")
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ChainNoiseError(f"the log has no {', '.join(missing)}")
    if device is None:
        raise ChainNoiseError("the log names no device of smallest margin")
    for name in ("env_noise_rel", "chain_noise_mv", "env_noise_rel_move1", "chain_noise_mv_move1",
                 "chain_bw_mhz"):
        if figures[name] <= 0:
            raise ChainNoiseError(f"{name} must be positive, got {figures[name]}")
    figures["margin_device"] = device
    return figures


def relative_step(step_db):
    """Relative amplitude step of an S21 step in dB."""
    if not math.isfinite(step_db) or step_db == 0:
        raise ChainNoiseError(f"an S21 step of {step_db} dB has no relative step")
    return 10 ** (step_db / 20) - 1


def held_noise_mv(held_mv, step_db, env_noise_rel, chain_noise_mv):
    """RMS noise of a held difference (mV): the envelope noise scaled by the
    conversion that the move shows, and the chain's own noise."""
    for name, value in (("held_mv", held_mv), ("env_noise_rel", env_noise_rel),
                        ("chain_noise_mv", chain_noise_mv)):
        if not math.isfinite(value):
            raise ChainNoiseError(f"{name} is not finite")
    if env_noise_rel < 0 or chain_noise_mv < 0:
        raise ChainNoiseError("noise figures cannot be negative")
    conversion = held_mv / relative_step(step_db)
    return math.hypot(conversion * env_noise_rel, chain_noise_mv)


def noise_ratio(held_mv, step_db, env_noise_rel, chain_noise_mv):
    """Held difference over its rms noise. A held difference against the
    step (negative) gives a negative ratio."""
    noise = held_noise_mv(held_mv, step_db, env_noise_rel, chain_noise_mv)
    if noise == 0:
        raise ChainNoiseError("a noiseless held difference has no ratio")
    return held_mv / noise


def worst_ratio(ratios):
    """Smallest ratio and its key, from a mapping of key to ratio."""
    if not ratios:
        raise ChainNoiseError("no ratios to compare")
    key = min(ratios, key=lambda name: ratios[name])
    return key, ratios[key]
