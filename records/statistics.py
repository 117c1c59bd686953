"""Offset statistics of the mismatch samples in the model's terms, draws of model samples
from them, and the figures of a set of trimmed offsets."""

import numpy as np

TNOM = 27.0
MID = 32


class StatisticsError(ValueError):
    pass


def fit_sample(readings, tnom=TNOM):
    """Least-squares plane of one sample's offset over code and temperature,
    offset = a + b dT + lsb code + g dT code, with readings {(code, temp): volts}.
    Returns a, b, lsb, g and the rms residual."""
    if len(readings) < 5:
        raise StatisticsError(f"{len(readings)} readings cannot fix four coefficients and a residual")
    points = np.array([(code, temp - tnom, value) for (code, temp), value in readings.items()], dtype=float)
    if not np.all(np.isfinite(points)):
        raise StatisticsError("a reading is not a finite number")
    code, delta, value = points.T
    design = np.column_stack([np.ones_like(code), delta, code, delta * code])
    if np.linalg.matrix_rank(design) < 4:
        raise StatisticsError("the readings need two codes at two temperatures at least")
    coefficients, *_ = np.linalg.lstsq(design, value, rcond=None)
    a, b, lsb, g = (float(number) for number in coefficients)
    residual = float(np.sqrt(np.mean((design @ coefficients - value) ** 2)))
    return {"a": a, "b": b, "lsb": lsb, "g": g, "residual": residual}


def model_terms(fits, tnom=TNOM):
    """The model's offset parameters of every sample, on one code0 for all: the code at which
    the mean offset over the samples at tnom is zero, so the intrinsic offset is taken to average
    to zero and any systematic part is folded into code0."""
    if len(fits) < 3:
        raise StatisticsError(f"{len(fits)} samples are too few for a spread")
    a = np.array([fit["a"] for fit in fits])
    b = np.array([fit["b"] for fit in fits])
    lsb = np.array([fit["lsb"] for fit in fits])
    g = np.array([fit["g"] for fit in fits])
    if np.any(lsb <= 0):
        raise StatisticsError("a sample's offset does not rise with the code")
    code0 = float(-a.mean() / lsb.mean())
    drift_crossing = float(-b.mean() / g.mean()) if g.mean() != 0 else float("nan")
    return {
        "code0": code0,
        "drift_crossing": drift_crossing,
        "vos0": a + lsb * code0,
        "vos_tc": b + g * code0,
        "lsb": lsb,
        "lsb_tc": g / lsb,
        "untrimmed": a + lsb * MID,
        "drift_untrimmed": b + g * MID,
        "residual": np.array([fit["residual"] for fit in fits]),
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
