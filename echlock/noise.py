"""DCO phase noise from the ring's impulse sensitivity and its device noise.

ngspice devices are silent in transient, so nothing here is simulated noise. The phase
noise is an estimate from simulated sensitivities: the impulse sensitivity function of
each ring node (charge kicks in a transient) and the current noise that each device
group drives into the ring nodes (.noise with the nodes held at bias points across the
cycle). The cyclostationary noise is taken as stationary noise modulated by its level
at each bias point. Contributions to different nodes are added in power, which holds
for the ring devices (each drives one node) and is an approximation for the header,
whose current reaches whichever node is switching.
"""
import numpy as np


def periodic(phases, values, grid):
    """Linear interpolation of samples over one cycle (phases in [0, 1)) onto grid."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or phases.size < 3:
        raise ValueError("a cycle needs at least 3 samples, as equal 1-D arrays")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("samples hold non-finite values")
    if np.any((phases < 0) | (phases >= 1)):
        raise ValueError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    return np.interp(grid, phases[order], values[order], period=1.0)


def gamma_stats(phases, gamma, points=720):
    """rms and dc of an impulse sensitivity function sampled over a cycle."""
    grid = (np.arange(points) + 0.5) / points
    curve = periodic(phases, gamma, grid)
    return float(np.sqrt(np.mean(curve**2))), float(np.mean(curve))


def phase_noise(sensitivity, sources, offset_hz, points=720):
    """Single-sideband phase noise at offset_hz from each node's sensitivity and noise.

    sensitivity: {node: (phases, h)}, with h the phase step over the injected charge
    (rad/C) at each phase of the cycle.
    sources: {(node, group): (phases, white, flicker)}, the one-sided current noise
    density into the node (A^2/Hz) at each bias phase, white and flicker, with the
    flicker part read at offset_hz.
    Returns the white (1/f^2) and flicker (1/f^3) parts and each group's level, all as
    linear power ratios a hertz.
    """
    if not offset_hz > 0:
        raise ValueError("the offset must be positive")
    if not sources:
        raise ValueError("no noise sources")
    grid = (np.arange(points) + 0.5) / points
    omega = 2 * np.pi * offset_hz
    white = 0.0
    flicker = 0.0
    groups = {}
    for (node, group), (phases, white_density, flicker_density) in sources.items():
        if node not in sensitivity:
            raise ValueError(f"no sensitivity for node {node}")
        if np.any(np.asarray(white_density) < 0) or np.any(np.asarray(flicker_density) < 0):
            raise ValueError(f"negative noise density for {group} at node {node}")
        h = periodic(*sensitivity[node], grid)
        s_white = periodic(phases, white_density, grid)
        s_flicker = periodic(phases, flicker_density, grid)
        part_white = np.mean(h**2 * s_white) / omega**2 / 2
        part_flicker = np.mean(h * np.sqrt(s_flicker))**2 / omega**2 / 2
        white += part_white
        flicker += part_flicker
        groups[f"{group} thermal"] = groups.get(f"{group} thermal", 0.0) + part_white
        groups[f"{group} flicker"] = groups.get(f"{group} flicker", 0.0) + part_flicker
    return white, flicker, groups


def dbc(ratio):
    if not ratio > 0:
        raise ValueError("a phase noise level must be positive")
    return float(10 * np.log10(ratio))


def total_dbc(*levels):
    """Levels in dBc/Hz at one offset, added as powers."""
    values = np.asarray(levels, dtype=float)
    if values.size == 0:
        raise ValueError("no levels to add")
    if not np.all(np.isfinite(values)):
        raise ValueError("a phase noise level is not finite")
    return dbc(float(np.sum(10 ** (values / 10))))
