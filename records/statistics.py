"""Offset statistics of the mismatch samples in the model's terms, draws of model samples
from them, and the figures of a set of trimmed offsets."""

import numpy as np

TNOM = 27.0
MID = 32


class StatisticsError(ValueError):
    pass


def through(values, tnom=TNOM):
    """Least-squares slope against temperature of a line held through the value at tnom."""
    delta = np.array([temp - tnom for temp in values])
    change = np.array([values[temp] - values[tnom] for temp in values])
    if not np.any(delta):
        raise StatisticsError("readings at one temperature cannot give a drift")
    return float(np.dot(delta, change) / np.dot(delta, delta))


def fit_sample(readings, tnom=TNOM, mid=MID):
    """One sample's offset terms from readings {(code, temp): volts} at a low code, the mid
    code and a high code at several temperatures including tnom. The offset at the mid code
    and tnom is kept exactly, the lsb is the slope between the end codes, and both drift on
    lines held through their values at tnom. bow is the mid code's worst distance from the
    line between the end codes, curvature the worst distance of the mid code's offset from
    its drift line."""
    values = np.array(list(readings.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise StatisticsError("a reading is not a finite number")
    codes = sorted({code for code, _ in readings})
    temps = sorted({temp for _, temp in readings})
    low, high = codes[0], codes[-1]
    if not low < mid < high or tnom not in temps or len(temps) < 2:
        raise StatisticsError(f"the readings need codes on both sides of {mid} and {tnom:g} C among two temperatures")
    missing = [(code, temp) for code in (low, mid, high) for temp in temps if (code, temp) not in readings]
    if missing:
        raise StatisticsError(f"no reading at code {missing[0][0]} and {missing[0][1]:g} C")

    lsb = {temp: (readings[high, temp] - readings[low, temp]) / (high - low) for temp in temps}
    offset = {temp: readings[mid, temp] for temp in temps}
    drift = through(offset, tnom)
    return {
        "untrimmed": offset[tnom],
        "drift": drift,
        "lsb": lsb[tnom],
        "g": through(lsb, tnom),
        "bow": max((readings[mid, temp] - readings[low, temp] - lsb[temp] * (mid - low) for temp in temps), key=abs),
        "curvature": max((offset[temp] - offset[tnom] - drift * (temp - tnom) for temp in temps), key=abs),
    }


def model_terms(fits, mid=MID):
    """The model's offset parameters of every sample on one code0 for all, the code at which
    the mean offset over the samples at tnom is zero. The intrinsic offset is taken to average
    to zero, so any systematic part is folded into code0."""
    if len(fits) < 3:
        raise StatisticsError(f"{len(fits)} samples are too few for a spread")
    columns = {name: np.array([fit[name] for fit in fits]) for name in fits[0]}
    lsb, g = columns["lsb"], columns["g"]
    if np.any(lsb <= 0):
        raise StatisticsError("a sample's offset does not rise with the code")
    code0 = float(mid - columns["untrimmed"].mean() / lsb.mean())
    return {
        "code0": code0,
        "drift_crossing": float(mid - columns["drift"].mean() / g.mean()) if g.mean() != 0 else float("nan"),
        "vos0": columns["untrimmed"] - lsb * (mid - code0),
        "vos_tc": columns["drift"] - g * (mid - code0),
        "lsb": lsb,
        "lsb_tc": g / lsb,
        "untrimmed": columns["untrimmed"],
        "drift_untrimmed": columns["drift"],
        "bow": columns["bow"],
        "curvature": columns["curvature"],
    }


def draw(terms, count, seed):
    """count model samples: vos0 and vos_tc from a joint normal with the samples' mean and
    covariance, lsb and lsb_tc as the pair of a sample picked at random."""
    rng = np.random.default_rng(seed)
    pair = np.column_stack([terms["vos0"], terms["vos_tc"]])
    mean = pair.mean(axis=0)
    covariance = np.cov(pair, rowvar=False, ddof=1)
    offsets = rng.multivariate_normal(mean, covariance, size=count, method="cholesky")
    picked = rng.integers(0, len(terms["lsb"]), size=count)
    return {
        "vos0": offsets[:, 0],
        "vos_tc": offsets[:, 1],
        "lsb": np.asarray(terms["lsb"])[picked],
        "lsb_tc": np.asarray(terms["lsb_tc"])[picked],
    }


def trimmed(cold, hot, limit, tight):
    """Worst magnitude of the trimmed offset at either temperature and the shares of samples
    within tight and within limit at both."""
    cold = np.asarray(cold, dtype=float)
    hot = np.asarray(hot, dtype=float)
    if cold.size == 0 or cold.shape != hot.shape or not np.all(np.isfinite(cold)) or not np.all(np.isfinite(hot)):
        raise StatisticsError("cold and hot readings must be finite and of one length")
    worst = np.maximum(np.abs(cold), np.abs(hot))
    index = int(np.argmax(worst))
    return {
        "worst": float(worst[index]),
        "worst_sample": index,
        "worst_at": "cold" if abs(cold[index]) >= abs(hot[index]) else "hot",
        "within_tight": float(np.mean(worst <= tight)),
        "within_limit": float(np.mean(worst <= limit)),
    }
