import math

import numpy as np

WEIGHT_TOLERANCE = 1e-6


def combine_phases(v2_by_phase, r_by_phase, weights, open_share=0.0):
    """Input-referred PSD (V^2/Hz) of the switched circuit from its static phases.

    Each phase's PSD becomes a noise current through that phase's input
    resistance, the currents are weighted by duty, and the sum is referred
    back through the duty-averaged input resistance. Averaging the PSDs
    directly would average resistance, not conductance. open_share is the
    part of the period in which no branch conducts (the dead time), which
    adds neither current nor conductance; the weights and it sum to 1. PSDs
    may be arrays over frequency.
    """
    count = len(v2_by_phase)
    if count == 0 or len(r_by_phase) != count or len(weights) != count:
        raise ValueError(f"need one PSD, resistance and weight per phase, got "
                         f"{len(v2_by_phase)}, {len(r_by_phase)} and {len(weights)}")

    weights = np.asarray(weights, dtype=float)
    if not np.all(np.isfinite(weights)) or np.any(weights < 0):
        raise ValueError(f"weights must be finite and not negative, got {weights.tolist()}")
    if not (math.isfinite(open_share) and 0 <= open_share < 1):
        raise ValueError(f"open share must lie in [0, 1), got {open_share!r}")
    if abs(weights.sum() + open_share - 1) > WEIGHT_TOLERANCE:
        raise ValueError(f"weights and open share sum to {weights.sum() + open_share:.9g}, not 1")

    current = 0.0
    conductance = 0.0
    for phase, (v2, r, w) in enumerate(zip(v2_by_phase, r_by_phase, weights)):
        v2 = np.asarray(v2, dtype=float)
        r = np.asarray(r, dtype=float)
        if v2.size == 0 or not np.all(np.isfinite(v2)) or np.any(v2 < 0):
            raise ValueError(f"PSD of phase {phase} is empty, negative or not finite")
        if not np.all(np.isfinite(r)) or np.any(r <= 0):
            raise ValueError(f"input resistance of phase {phase} must be positive and finite")
        current = current + w * v2 / r**2
        conductance = conductance + w / r

    v2 = current / conductance**2
    return float(v2) if np.ndim(v2) == 0 else v2


def nv_per_rthz(v2):
    """Noise density in nV/rtHz from a PSD in V^2/Hz."""
    v2 = np.asarray(v2, dtype=float)
    if not np.all(np.isfinite(v2)) or np.any(v2 < 0):
        raise ValueError("PSD must be finite and not negative")
    density = np.sqrt(v2) * 1e9
    return float(density) if density.ndim == 0 else density


# DUTY WEIGHTS
LEVELS = 64                 # duty m = level / 64 of the period on R1


def phase_losses(half_slots, p1_width, p2_width, period):
    """Time each phase loses to the dead time, as a share of the period, from
    the measured widths of p1 and p2 at a pulse duty of half_slots / 32."""
    if not 0 < half_slots < 32:
        raise ValueError(f"the phase widths need a switching duty, got {half_slots} half slots")
    for name, width in (("p1", p1_width), ("p2", p2_width)):
        if not (math.isfinite(width) and 0 < width < period):
            raise ValueError(f"{name} width of {width!r} s does not fit a period of {period:g} s")
    share = half_slots / 32
    losses = (share - p1_width / period, 1 - share - p2_width / period)
    if not 0 <= sum(losses) < 0.05:
        raise ValueError(f"p1 and p2 leave {100 * sum(losses):.2f}% of the period open, "
                         f"not between 0 and 5%")
    return losses


def duty_weights(level, losses=(0.0, 0.0)):
    """Shares of the period on R1 and on R2 at a level, and the open share.
    Levels 0 and 64 do not switch, so they lose nothing."""
    if int(level) != level or not 0 <= level <= LEVELS:
        raise ValueError(f"level must be a whole number in 0..{LEVELS}, got {level!r}")
    if level == 0:
        return 0.0, 1.0, 0.0
    if level == LEVELS:
        return 1.0, 0.0, 0.0
    on_r1 = level / LEVELS - losses[0]
    on_r2 = 1 - level / LEVELS - losses[1]
    if on_r1 <= 0 or on_r2 <= 0:
        raise ValueError(f"level {level} leaves no time on one phase after losses {losses}")
    return on_r1, on_r2, 1 - on_r1 - on_r2


def filter_noise(values, level, losses=(0.0, 0.0)):
    """Input-referred noise density (nV/rtHz) at a level from the static
    phases' .noise (vn_p1, vn_p0 in V/rtHz) and input resistances (rin_p1,
    rin_p0). Op-amp noise folded from the switching harmonics is not in it."""
    on_r1, on_r2, open_share = duty_weights(level, losses)
    v2 = combine_phases([values["vn_p1"] ** 2, values["vn_p0"] ** 2], [values["rin_p1"], values["rin_p0"]],
                        [on_r1, on_r2], open_share)
    return nv_per_rthz(v2)
