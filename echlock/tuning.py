from pathlib import Path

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


def disordered_steps(f_low, f_high):
    """Count of band steps b to b + 1 where the frequency at fine 0 or at the top code does not rise."""
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.ndim != 1 or f_low.shape != f_high.shape or f_low.size < 2:
        raise ValueError("f_low and f_high must be equal 1-D arrays of at least 2 bands")
    falls = (np.diff(f_low) <= 0) | (np.diff(f_high) <= 0)
    return int(np.count_nonzero(falls))


def fine_slopes(codes, frequencies):
    """Slope of each interval between successive sweep codes, in Hz a code."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != frequencies.shape or codes.size < 2:
        raise ValueError("codes and frequencies must be equal 1-D arrays of at least 2 points")
    if np.any(np.diff(codes) <= 0):
        raise ValueError("sweep codes must rise")
    if not np.all(np.isfinite(frequencies)):
        raise ValueError("the sweep holds non-finite frequencies")
    return np.diff(frequencies) / np.diff(codes)


def fine_linearity(codes, frequencies, first=4, last=59):
    """Largest over smallest fine slope between codes first and last, with the slopes at both ends.

    Every interval of the sweep from first to last counts, and a slope that is not
    positive is an error, because the ratio then has no meaning.
    """
    codes = [int(code) for code in codes]
    if first not in codes or last not in codes:
        raise ValueError(f"the sweep must hold codes {first} and {last}")
    slopes = fine_slopes(codes, frequencies)
    inside = slopes[codes.index(first):codes.index(last)]
    if inside.size == 0:
        raise ValueError(f"no sweep interval between codes {first} and {last}")
    if np.any(inside <= 0):
        code = codes[codes.index(first) + int(np.argmax(inside <= 0))]
        raise ValueError(f"the fine curve does not rise from code {code}")
    return {
        "ratio": float(inside.max() / inside.min()),
        "first_hz": float(inside[0]),
        "last_hz": float(inside[-1]),
        "largest_code": codes[codes.index(first) + int(np.argmax(inside))],
        "smallest_code": codes[codes.index(first) + int(np.argmin(inside))],
    }


# TUNING TABLE FILE

TABLE_HEADER = "band f_fine0_hz f_fine63_hz"


def write_table(path, f_low, f_high):
    lines = [TABLE_HEADER] + [f"{band} {low:.9e} {high:.9e}"
                              for band, (low, high) in enumerate(zip(f_low, f_high))]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path, bands=128):
    """f_low and f_high of a tuning table file as written by write_table, every band in order."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or " ".join(lines[0]) != TABLE_HEADER:
        raise ValueError(f"{path}: first line is not '{TABLE_HEADER}'")
    if len(lines) - 1 != bands:
        raise ValueError(f"{path}: {len(lines) - 1} bands, expected {bands}")
    f_low, f_high = [], []
    for band, fields in enumerate(lines[1:]):
        try:
            number, low, high = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise ValueError(f"{path}: garbled line for band {band}: {' '.join(fields)}") from None
        if len(fields) != 3 or number != band:
            raise ValueError(f"{path}: line for band {band} reads {' '.join(fields)}")
        if not (np.isfinite(low) and np.isfinite(high) and low > 0 and high > 0):
            raise ValueError(f"{path}: band {band} holds a frequency that is not positive and finite")
        f_low.append(low)
        f_high.append(high)
    return np.array(f_low), np.array(f_high)
