"""Subthreshold fit of the unit fingers"""

import numpy as np
from scipy.optimize import least_squares

PARAMETERS = ("i_zero", "vth", "n", "eta", "beta", "lambda", "i_junction", "m_junction")
CHANNEL = PARAMETERS[:6]
LOWER = {"i_zero": 1e-12, "vth": -0.5, "n": 1.0, "eta": -1.0, "beta": -1.0, "lambda": 0.0}
UPPER = {"i_zero": 1e-3, "vth": 1.0, "n": 3.0, "eta": 1.0, "beta": 1.0, "lambda": 100.0}
LOGARITHMIC = ("i_zero",)
JUNCTION_SMALLEST_BIAS_RATIO = 0.2
CURRENT_FLOOR = 1e-16

# Stop the channel fit only near a stationary point
# With scipy's defaults (1e-8) and a finite-difference Jacobian the fit
# stopped early in the flat valley of i_zero and vth, at a point that moved
# with OpenBLAS's kernel by up to 4e-3 of a parameter; doc/sizing.rst gives
# the runs.
TOLERANCE = 1e-12


class FitError(ValueError):
    """A fit that failed or a fit table that cannot be read."""


def inversion(x):
    """Return the EKV interpolation, which is exp(x) in weak inversion."""
    return 4 * np.log1p(np.exp(x / 2)) ** 2


def terminals(kind, drain, gate, source, body):
    """Return vgs, vds and vbs in the device's own sense, and the drain side's sign."""
    low = np.minimum(drain, source)
    high = np.maximum(drain, source)
    if kind == "nfet":
        return gate - low, high - low, body - low
    if kind == "pfet":
        return high - gate, high - low, high - body
    raise FitError(f"unknown device type {kind!r}")


def channel(params, kind, drain, gate, source, body, thermal_voltage):
    """Return the channel current into the drain terminal of one unit finger.

    The thesis's subthreshold equation (Section 2.3, Equation 3) with a body
    term and channel-length modulation,
    I = I0 exp((Vgs - Vth - eta Vds + beta Vbs) / (n VT)) (1 - exp(-Vds / VT)) (1 + lambda Vds),
    where the exponential runs through the EKV interpolation, so that the
    pfet at fs, which nears moderate inversion at 250 mV, keeps its on-current.
    The lower terminal of an nfet (the higher of a pfet) acts as the source.
    """
    drain, gate, source, body = (np.asarray(v, dtype=float) for v in (drain, gate, source, body))
    vgs, vds, vbs = terminals(kind, drain, gate, source, body)
    n = params["n"]
    x = (vgs - params["vth"] - params["eta"] * vds + params["beta"] * vbs) / (n * thermal_voltage)
    current = params["i_zero"] * inversion(x) * -np.expm1(-vds / thermal_voltage) * (1 + params["lambda"] * vds)
    return np.sign(drain - source) * current


def channel_slopes(params, kind, drain, gate, source, body, thermal_voltage):
    """Return the channel current into the drain and its exact derivatives by drain, gate and source.

    The derivatives are those of channel() at these voltages. Where drain
    and source meet, the current is zero and the drain's slope is the
    channel's conductance there, so a shorted finger still has its slope.
    """
    drain, gate, source, body = (np.asarray(v, dtype=float) for v in (drain, gate, source, body))
    vgs, vds, vbs = terminals(kind, drain, gate, source, body)
    n = params["n"]
    slope = n * thermal_voltage
    x = (vgs - params["vth"] - params["eta"] * vds + params["beta"] * vbs) / slope

    # Take each factor and its derivative
    half = np.exp(x / 2)
    soft = np.log1p(half)
    interpolation = 4 * soft ** 2
    interpolation_slope = 4 * soft * half / (1 + half)
    saturation = -np.expm1(-vds / thermal_voltage)
    saturation_slope = np.exp(-vds / thermal_voltage) / thermal_voltage
    modulation = 1 + params["lambda"] * vds
    scale = params["i_zero"]
    current = np.sign(drain - source) * scale * interpolation * saturation * modulation

    # Differentiate by the device's own vgs, vds and vbs
    by_x = scale * interpolation_slope * saturation * modulation / slope
    by_vgs = by_x
    by_vds = (-params["eta"] * by_x + scale * interpolation * (saturation_slope * modulation
                                                              + saturation * params["lambda"]))
    by_vbs = params["beta"] * by_x

    # Chain to the terminals on the side that acts as source
    # A tie takes the drain-high side, whose limit is the conductance at zero vds.
    forward = drain >= source
    sense = np.where(forward, 1.0, -1.0)
    if kind == "nfet":
        by_gate = sense * by_vgs
        high, low = by_vds, -(by_vgs + by_vds + by_vbs)
    else:
        by_gate = -sense * by_vgs
        high, low = by_vgs + by_vds + by_vbs, -by_vds
    by_drain = np.where(forward, high, -low)
    by_source = np.where(forward, low, -high)
    return current, by_drain, by_gate, by_source


def junction_slope(params, kind, node, body, thermal_voltage):
    """Return the junction current into a diffusion and its derivative by the diffusion's voltage."""
    node, body = np.broadcast_arrays(np.asarray(node, dtype=float), np.asarray(body, dtype=float))
    if kind == "pfet":
        return np.zeros_like(node), np.zeros_like(node)
    if kind != "nfet":
        raise FitError(f"unknown device type {kind!r}")
    width = params["m_junction"] * thermal_voltage
    return (-params["i_junction"] * np.expm1((body - node) / width),
            params["i_junction"] * np.exp((body - node) / width) / width)


def junction(params, kind, node, body, thermal_voltage):
    """Return the current into a diffusion's terminal through its junction.

    Only the nfet's junction matters, because its p-well sits at VDD and
    forward-biases every n+ diffusion below VDD. A pfet's junction is never
    forward-biased here and is left out.
    """
    node, body = np.broadcast_arrays(np.asarray(node, dtype=float), np.asarray(body, dtype=float))
    if kind == "pfet":
        return np.zeros_like(node)
    if kind != "nfet":
        raise FitError(f"unknown device type {kind!r}")
    return -params["i_junction"] * np.expm1((body - node) / (params["m_junction"] * thermal_voltage))


def current(params, kind, drain, gate, source, body, thermal_voltage):
    """Return the current into the drain terminal, channel and drain junction."""
    return (channel(params, kind, drain, gate, source, body, thermal_voltage)
            + junction(params, kind, drain, body, thermal_voltage))


def pack(params):
    return np.array([np.log(params[name]) if name in LOGARITHMIC else params[name] for name in CHANNEL])


def unpack(x):
    return {name: float(np.exp(value)) if name in LOGARITHMIC else float(value)
            for name, value in zip(CHANNEL, x)}


def fit_junction(drain, source, measured, kind, body, thermal_voltage, label):
    """Fit the drain junction to the rows without drain-source voltage."""
    if kind == "pfet":
        return {"i_junction": 0.0, "m_junction": 1.0}
    bias = body - drain
    keep = (np.abs(drain - source) < 1e-9) & (bias >= JUNCTION_SMALLEST_BIAS_RATIO * body) & (measured < 0)
    if keep.sum() < 3:
        raise FitError(f"{label}: only {keep.sum()} rows to fit the drain junction")

    # Start from a line through the logarithm, then fit the diode law itself
    bias, current = bias[keep], -measured[keep]
    slope, intercept = np.polyfit(bias, np.log(current), 1)
    if slope <= 0:
        raise FitError(f"{label}: the junction current falls with forward bias")

    def residual(x):
        return np.log(np.exp(x[0]) * np.expm1(bias / (x[1] * thermal_voltage))) - np.log(current)

    result = least_squares(residual, [intercept, 1 / (slope * thermal_voltage)], bounds=([-80, 0.5], [0, 4]))
    if not result.success:
        raise FitError(f"{label}: the junction fit did not converge: {result.message}")
    return {"i_junction": float(np.exp(result.x[0])), "m_junction": float(result.x[1])}


def scaled(current_value):
    """Return a log-like scale that keeps the sign of small currents."""
    return np.arcsinh(np.asarray(current_value) / CURRENT_FLOOR)


def channel_jacobian(params, kind, drain, gate, source, body, thermal_voltage, leak):
    """Return the derivatives of the scaled current by the packed channel parameters.

    The columns follow CHANNEL, with log(i_zero) in place of i_zero. `leak`
    is the junction current, which no channel parameter changes.
    """
    vgs, vds, vbs = terminals(kind, drain, gate, source, body)
    n = params["n"]
    slope = n * thermal_voltage
    x = (vgs - params["vth"] - params["eta"] * vds + params["beta"] * vbs) / slope

    # Differentiate the EKV interpolation
    soft = np.log1p(np.exp(x / 2))
    rising = 4 * soft / (1 + np.exp(-x / 2))
    drive = np.sign(drain - source) * params["i_zero"] * -np.expm1(-vds / thermal_voltage)
    modulation = 1 + params["lambda"] * vds
    total = drive * inversion(x) * modulation
    by_x = drive * rising * modulation

    # Chain through the arcsinh scale
    columns = np.stack([total, -by_x / slope, -by_x * x / n, -by_x * vds / slope, by_x * vbs / slope,
                        drive * inversion(x) * vds], axis=1)
    return columns / np.hypot(CURRENT_FLOOR, total + leak)[:, None]


def fit(rows, kind, body, thermal_voltage, label="fit"):
    """Fit the equation to sweep rows (drain, gate, source, current into the drain)."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or len(rows) < 20:
        raise FitError(f"{label}: expected rows of drain, gate, source and current, got shape {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise FitError(f"{label}: rows that are not finite")
    drain, gate, source, measured = rows.T
    target = scaled(measured)

    # Fit the junction first, from the rows where the channel carries nothing
    diode = fit_junction(drain, source, measured, kind, body, thermal_voltage, label)

    # Fit the channel on the arcsinh scale, which is logarithmic in both signs
    leak = junction(diode, kind, drain, body, thermal_voltage)

    def residual(x):
        return scaled(channel(unpack(x), kind, drain, gate, source, body, thermal_voltage) + leak) - target

    def jacobian(x):
        return channel_jacobian(unpack(x), kind, drain, gate, source, body, thermal_voltage, leak)

    start = pack({"i_zero": 1e-7, "vth": 0.4, "n": 1.4, "eta": 0.0, "beta": 0.25, "lambda": 1.0})
    lower = pack(LOWER)
    upper = pack(UPPER)
    result = least_squares(residual, start, jac=jacobian, bounds=(lower, upper), method="trf", x_scale="jac",
                           ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE, max_nfev=2000)
    if not result.success:
        raise FitError(f"{label}: least squares did not converge: {result.message}")
    params = {**unpack(result.x), **diode}

    # Report the error in the logarithm of currents above the floor
    model = current(params, kind, drain, gate, source, body, thermal_voltage)
    large = np.abs(measured) > 100 * CURRENT_FLOOR
    errors = np.log(np.abs(model[large]) + CURRENT_FLOOR) - np.log(np.abs(measured[large]))
    params["rms_log_error"] = float(np.sqrt(np.mean(errors ** 2)))
    params["max_log_error"] = float(np.max(np.abs(errors)))
    return params
