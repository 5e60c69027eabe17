"""Endpoint DNL and INL of an 8-bit transfer curve."""

import numpy as np

CODES = 256


class LinearityError(ValueError):
    pass


def transfer_curve(values):
    """The output at every code as a float array, refused unless it is whole and rises."""
    if values is None:
        raise LinearityError("no transfer curve")
    try:
        curve = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise LinearityError(f"transfer curve is not numeric ({error})") from None
    if curve.shape != (CODES,):
        raise LinearityError(f"transfer curve has shape {curve.shape}, expected ({CODES},)")
    if not np.all(np.isfinite(curve)):
        raise LinearityError("transfer curve holds non-finite values")
    if not curve[-1] > curve[0]:
        raise LinearityError("transfer curve does not rise from code 0 to code 255")
    return curve


def lsb(curve):
    """Mean code step, (I(255) - I(0)) / 255."""
    curve = transfer_curve(curve)
    return (curve[-1] - curve[0]) / (CODES - 1)


def dnl(curve):
    """DNL[n] = (I(n+1) - I(n)) / LSB - 1, for the 255 steps."""
    curve = transfer_curve(curve)
    return np.diff(curve) / lsb(curve) - 1


def inl(curve):
    """INL[n] = (I(n) - I(0)) / LSB - n, against the line through the endpoints."""
    curve = transfer_curve(curve)
    codes = np.arange(CODES)
    return (curve - curve[0]) / lsb(curve) - codes


def worst(errors):
    """Largest magnitude, in LSB."""
    return float(np.max(np.abs(errors)))
