import numpy as np

WEIGHT_TOLERANCE = 1e-6


def combine_phases(v2_by_phase, r_by_phase, weights):
    """Input-referred PSD (V^2/Hz) of the switched circuit from its static phases.

    Each phase's PSD becomes a noise current through that phase's input
    resistance, the currents are weighted by duty, and the sum is referred
    back through the duty-averaged input resistance. Averaging the PSDs
    directly would average resistance, not conductance. PSDs may be arrays
    over frequency.
    """
    count = len(v2_by_phase)
    if count == 0 or len(r_by_phase) != count or len(weights) != count:
        raise ValueError(f"need one PSD, resistance and weight per phase, got "
                         f"{len(v2_by_phase)}, {len(r_by_phase)} and {len(weights)}")

    weights = np.asarray(weights, dtype=float)
    if not np.all(np.isfinite(weights)) or np.any(weights < 0):
        raise ValueError(f"weights must be finite and not negative, got {weights.tolist()}")
    if abs(weights.sum() - 1) > WEIGHT_TOLERANCE:
        raise ValueError(f"weights sum to {weights.sum():.9g}, not 1")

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
