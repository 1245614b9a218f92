import numpy as np


def summarise(f_low, f_high, target_hz=4.5e9, fine_units=63):
    """Range, band overlap and fine resolution of a DCO tuning table.

    f_low[b] and f_high[b] are band b's frequencies at the lowest and highest
    fine code (Hz), bands in order of rising frequency.
    """
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.ndim != 1 or f_low.shape != f_high.shape:
        raise ValueError(f"f_low {f_low.shape} and f_high {f_high.shape} must be equal 1-D arrays")
    if f_low.size < 2:
        raise ValueError("the table needs at least 2 bands")
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(f_high))):
        raise ValueError("the table holds non-finite frequencies")
    if np.any(f_high <= f_low):
        band = int(np.argmax(f_high <= f_low))
        raise ValueError(f"band {band}: fine code does not raise the frequency")
    if not fine_units > 0:
        raise ValueError("fine_units must be positive")

    span = f_high - f_low

    # OVERLAP OF ADJACENT BANDS
    overlap_pct = 100 * (f_high[:-1] - f_low[1:]) / span[:-1]
    overlap_band = int(np.argmin(overlap_pct))

    # FINE SPAN OVER BAND STEP
    # A band step that is not positive means the band bank is out of order.
    # That band is given a ratio of zero, below every valid ratio, so it
    # shows as the worst band with a finite figure.
    step = f_low[1:] - f_low[:-1]
    disordered = step <= 0
    ratio = np.zeros_like(step)
    ratio[~disordered] = span[:-1][~disordered] / step[~disordered]
    ratio_band = int(np.argmin(ratio))

    # FINE STEP AT THE TARGET
    holds = (f_low <= target_hz) & (target_hz <= f_high)
    if not np.any(holds):
        raise ValueError(f"no band holds {target_hz / 1e9:.4g} GHz")
    distance = np.where(holds, np.abs(target_hz - (f_low + f_high) / 2), np.inf)
    target_band = int(np.argmin(distance))

    return {
        "fmin_ghz": float(f_low.min() / 1e9),
        "fmax_ghz": float(f_high.max() / 1e9),
        "overlap_min_pct": float(overlap_pct[overlap_band]),
        "overlap_min_band": overlap_band,
        "fine_span_over_band_step": float(ratio[ratio_band]),
        "fine_span_worst_band": ratio_band,
        "disordered_bands": [int(band) for band in np.flatnonzero(disordered)],
        "fine_step_mhz": float(span[target_band] / fine_units / 1e6),
        "band_at_target": target_band,
    }
