"""Parameters of the rectifier model from the block testbenches."""

import math
from dataclasses import dataclass

import numpy as np

from measure.benches import transitions
from measure.metrics import mean

BOLTZMANN_OVER_CHARGE = 8.617333262e-5


class FitError(Exception):
    """Block data that the model's equations can't describe, or a fit that didn't converge."""


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


# equations, as in model/nourish_bridge.va

def overdrive(v, n, ut):
    scale = 2 * n * ut
    x = np.clip(np.asarray(v, dtype=float) / scale, -40, 40)
    return scale * np.where(x >= 40, v / scale, np.log1p(np.exp(x)))


def channel(beta, vt, n, drive_a, drive_b, ut):
    return 0.5 * beta * (overdrive(drive_a - vt, n, ut) ** 2 - overdrive(drive_b - vt, n, ut) ** 2)


def p_channel(device, v_a, v_b, v_g, ut):
    """Current from terminal a to terminal b."""
    return channel(device.beta, device.vt, device.n, v_a - v_g, v_b - v_g, ut)


def n_channel(device, v_a, v_b, v_g, ut):
    return channel(device.beta, device.vt, device.n, v_g - v_b, v_g - v_a, ut)


@dataclass
class Device:
    beta: float
    vt: float
    n: float
    rms: float = 0.0


# limits that a fit of these devices must land inside
BETA_RANGE = (1e-3, 20.0)
VT_RANGE = (-0.2, 1.0)
N_RANGE = (1.0, 3.0)


def check_device(name, device):
    for what, value, (low, high) in (
        ("beta", device.beta, BETA_RANGE),
        ("threshold", device.vt, VT_RANGE),
        ("slope factor", device.n, N_RANGE),
    ):
        if not low <= value <= high:
            raise FitError(f"{name}: fitted {what} {value:.4g} lies outside {low:g} to {high:g}")


# least squares

def levenberg_marquardt(residual, start, iterations=200, tolerance=1e-10):
    """Minimise the sum of squares of residual(p), with a forward-difference Jacobian."""
    parameters = np.asarray(start, dtype=float)
    errors = residual(parameters)
    cost = float(errors @ errors)
    damping = 1e-3
    for _ in range(iterations):
        step = 1e-6 * np.maximum(np.abs(parameters), 1e-3)
        jacobian = np.empty((len(errors), len(parameters)))
        for column in range(len(parameters)):
            moved = parameters.copy()
            moved[column] += step[column]
            jacobian[:, column] = (residual(moved) - errors) / step[column]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        while True:
            trial = parameters - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            trial_errors = residual(trial)
            trial_cost = float(trial_errors @ trial_errors)
            if np.isfinite(trial_cost) and trial_cost <= cost:
                break
            damping *= 10
            if damping > 1e12:
                return parameters, cost
        converged = cost - trial_cost <= tolerance * max(cost, 1e-30)
        parameters, errors, cost = trial, trial_errors, trial_cost
        damping = max(damping / 10, 1e-12)
        if converged:
            break
    return parameters, cost


def compress(current, floor):
    """Current on a scale that is linear below floor and logarithmic above it."""
    return np.arcsinh(np.asarray(current) / floor)


def fit_device(name, model, current, floor, limit):
    """beta, vt and n of one device type; model(device) gives its current at every data point."""
    current = np.asarray(current, dtype=float)
    if current.size < 10 or not np.isfinite(current).all():
        raise FitError(f"{name}: too few or unreadable points ({current.size})")
    target = compress(current, floor)

    def residual(values):
        device = Device(math.exp(min(values[0], 10.0)), values[1], max(values[2], 0.5))
        return compress(model(device), floor) - target

    # a coarse start over the threshold, then the full fit
    guesses = [np.array([math.log(0.3), threshold, 1.5]) for threshold in np.linspace(-0.1, 0.9, 11)]
    best = min(guesses, key=lambda values: float(np.sum(residual(values) ** 2)))
    values, cost = levenberg_marquardt(residual, best)
    device = Device(math.exp(values[0]), float(values[1]), float(values[2]), math.sqrt(cost / current.size))
    check_device(name, device)
    if device.rms > limit:
        raise FitError(f"{name}: the fit misses the data by {device.rms:.3g} rms on the compressed scale")
    return device


# block testbenches

# Currents are compared on an arcsinh scale, so a fit weighs the on-resistance and the
# subthreshold leak alike: linear below the floor, logarithmic above it.
SWITCH_FLOOR = 10e-6
BOOT_FLOOR = 1e-6
RMS_LIMIT = 0.3


def fit_bridge(level, drop, i_pmos, i_nmos, ut):
    """M1 with its gate at ground, source at level and drain drop below it; M4 with its gate at
    level and drain at drop. Each current includes the other PMOS of the bridge, as drawn."""
    level, drop = np.asarray(level, dtype=float), np.asarray(drop, dtype=float)
    ground = np.zeros_like(level)

    def pmos_test(device):
        vx = level - drop
        return p_channel(device, level, vx, ground, ut) + p_channel(device, ground, vx, level, ut)

    pmos_device = fit_device("bridge PMOS", pmos_test, i_pmos, SWITCH_FLOOR, RMS_LIMIT)

    def nmos_test(device):
        return n_channel(device, drop, ground, level, ut) + p_channel(pmos_device, drop, ground, level, ut)

    nmos_device = fit_device("bridge NMOS", nmos_test, i_nmos, SWITCH_FLOOR, RMS_LIMIT)

    # M3 and M4 are as wide as M1 and M2, half as long and carry electrons
    if nmos_device.beta <= pmos_device.beta:
        raise FitError(
            f"bridge: the NMOS fits weaker than the PMOS (beta {nmos_device.beta:.3g} against "
            f"{pmos_device.beta:.3g}), so the two records look swapped"
        )
    return pmos_device, nmos_device


def fit_switch(level, drop, i_cross, ut):
    """M5 with its gate at ground, vout at level and vx drop above it."""
    level, drop = np.asarray(level, dtype=float), np.asarray(drop, dtype=float)

    def cross_test(device):
        return p_channel(device, level + drop, level, np.zeros_like(level), ut)

    return fit_device("M5 switched", cross_test, i_cross, SWITCH_FLOOR, RMS_LIMIT)


@dataclass
class Diode:
    beta: float
    vth: float
    vth_slope: float
    n: float
    g_off: float
    rms: float = 0.0


def diode_current(diode, level, drop, ut):
    threshold = diode.vth + diode.vth_slope * (np.asarray(level) - 1)
    return channel(diode.beta, threshold, diode.n, drop, 0, ut) + diode.g_off * np.asarray(level) * np.asarray(drop)


# The mode control can't hold the bootstrapped mode below about 0.35 V of vout, so the diode is
# fitted from 0.4 V up. Below that the gate of M5 falls towards ground and M5 acts as a switch.
BOOT_LEVEL_MIN = 0.4


def fit_diode(level, drop, i_boot, ut):
    """M5 bootstrapped (boot at vout) as a diode of threshold V_TH with a leak conductance that
    grows with vout, as I6 does."""
    level, drop = np.asarray(level, dtype=float), np.asarray(drop, dtype=float)
    current = np.asarray(i_boot, dtype=float)
    if level.shape != current.shape or drop.shape != current.shape:
        raise FitError("M5 bootstrapped: the level, drop and current columns differ in length")
    used = level >= BOOT_LEVEL_MIN - 1e-9
    level, drop, current = level[used], drop[used], current[used]
    if current.size < 10 or not np.isfinite(current).all():
        raise FitError(f"M5 bootstrapped: too few or unreadable points ({current.size})")
    target = compress(current, BOOT_FLOOR)

    # the leak conductance is fitted as a square, so it can't go negative
    def unpack(values):
        return Diode(math.exp(min(values[0], 10.0)), float(values[1]), float(values[2]),
                     max(float(values[3]), 0.5), 1e-6 * float(values[4]) ** 2)

    def residual(values):
        return compress(diode_current(unpack(values), level, drop, ut), BOOT_FLOOR) - target

    guesses = [np.array([math.log(0.3), threshold, 0.0, 1.5, 1.0]) for threshold in np.linspace(0, 0.6, 7)]
    best = min(guesses, key=lambda values: float(np.sum(residual(values) ** 2)))
    values, cost = levenberg_marquardt(residual, best)
    diode = unpack(values)
    diode.rms = math.sqrt(cost / current.size)

    check_device("M5 bootstrapped", Device(diode.beta, diode.vth, diode.n))
    if diode.rms > RMS_LIMIT:
        raise FitError(f"M5 bootstrapped: the fit misses the data by {diode.rms:.3g} rms on the compressed scale")
    return diode


# the threshold of the bootstrapped diode in a transient of the power path (benches/model/boot.sp)
CALIBRATION_STEP = 0.01
CALIBRATION_ITERATIONS = 4
CALIBRATION_TOLERANCE = 1e-3
BOOT_MISS_LIMIT = 0.03


def calibrate_threshold(model_outputs, outputs):
    """Shift of the threshold at vout = 1 V and of its slope at which the model's mean vout meets
    the transistors' at each peak, by Gauss-Newton with difference steps of 10 mV (a simulated
    vout is too noisy for smaller ones). model_outputs(shift, slope) gives the model's vout at
    each peak. Returns the shift, the slope change and the model's miss at each peak."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.size < 2 or not np.isfinite(outputs).all() or (outputs <= 0).any():
        raise FitError(f"M5 bootstrapped: two peaks or more with a positive mean vout are needed ({list(outputs)})")

    def miss(values):
        model = np.asarray(model_outputs(*values), dtype=float)
        if model.shape != outputs.shape:
            raise FitError(f"M5 bootstrapped: the model gave {model.size} outputs for {outputs.size} peaks")
        return model - outputs

    values = np.zeros(2)
    errors = miss(values)
    for _ in range(CALIBRATION_ITERATIONS):
        jacobian = np.column_stack([
            (miss(values + CALIBRATION_STEP * np.eye(2)[column]) - errors) / CALIBRATION_STEP for column in range(2)
        ])
        if not jacobian[:, 0].mean() < 0:
            raise FitError("M5 bootstrapped: the model's vout does not fall as its threshold rises")
        values = values - np.linalg.lstsq(jacobian, errors, rcond=None)[0]
        errors = miss(values)
        if np.max(np.abs(errors)) <= CALIBRATION_TOLERANCE:
            break

    worst = float(np.max(np.abs(errors)))
    if worst > BOOT_MISS_LIMIT:
        raise FitError(f"M5 bootstrapped: the calibrated model misses the transistors' vout by {1000 * worst:.0f} mV")
    return float(values[0]), float(values[1]), errors


def shifted(diode, shift, slope):
    return Diode(diode.beta, diode.vth + shift, diode.vth_slope + slope, diode.n, diode.g_off, diode.rms)


@dataclass
class Control:
    vt_up: float
    vt_down: float
    g_cross: float
    g_boot: float


# transitions of the bench must lie inside the coil's range of output
TRANSITION_RANGE = (0.2, 1.8)


def _flat_mean(time, vout, current, chosen, what):
    """Mean conductance over the second half of the chosen run of samples."""
    indices = np.flatnonzero(chosen)
    if len(indices) < 4 or not (np.diff(indices) == 1).all():
        raise FitError(f"supply current: no single steady span {what}")
    first, last = indices[0] + (indices[-1] - indices[0]) // 2, indices[-1]
    start, stop = time[first], time[last]
    if stop <= start:
        raise FitError(f"supply current: the span {what} holds no time")
    level = mean(time, vout, start, stop)
    if level <= 0:
        raise FitError(f"supply current: vout {what} is not positive ({level:.4g} V)")
    return mean(time, current, start, stop) / level


def fit_control(time, vout, flag, i_supply):
    """Transitions of the flag on a ramp of vout up and down, and the conductance of the blocks on
    vout at the steady start (cross-coupled) and at the steady top (bootstrapped)."""
    time, vout, flag, i_supply = (np.asarray(values, dtype=float) for values in (time, vout, flag, i_supply))
    rising, falling = transitions(time, vout, flag)
    if rising is None or falling is None:
        raise FitError("transition: the flag must rise and fall once on the ramp")
    if not rising > falling:
        raise FitError(f"transition: the flag falls at {falling:.4g} V, not below where it rose ({rising:.4g} V)")
    for name, value in (("rising", rising), ("falling", falling)):
        low, high = TRANSITION_RANGE
        if not low <= value <= high:
            raise FitError(f"transition: the {name} transition at {value:.4g} V lies outside {low:g} to {high:g} V")

    moved = np.flatnonzero(np.abs(vout - vout[0]) > 1e-3)
    if not len(moved):
        raise FitError("supply current: vout never moves")
    start_span = np.arange(len(vout)) < moved[0]
    top_span = vout >= vout.max() - 1e-3
    g_cross = _flat_mean(time, vout, i_supply, start_span, "at the start")
    g_boot = _flat_mean(time, vout, i_supply, top_span, "at the top")
    if g_cross <= 0 or g_boot <= 0:
        raise FitError(f"supply current: the blocks on vout must draw current ({g_cross:.3g}, {g_boot:.3g} S)")
    return Control(rising, falling, float(g_cross), float(g_boot))


# the model card

CAPACITANCE_RANGE = (0.1e-12, 100e-12)


def check_capacitance(name, value):
    low, high = CAPACITANCE_RANGE
    if not low <= value <= high:
        raise FitError(f"capacitance of {name}: {value:.4g} F lies outside {low:g} to {high:g} F")
    return float(value)


@dataclass
class Parameters:
    bridge_pmos: Device
    bridge_nmos: Device
    switch: Device
    diode: Diode
    control: Control
    c_in: float
    c_vx: float

    def card(self):
        """Instance parameters of nourish_bridge, in the names of model/nourish_bridge.va."""
        return {
            "beta_p": self.bridge_pmos.beta, "vt_p": self.bridge_pmos.vt, "n_p": self.bridge_pmos.n,
            "beta_n": self.bridge_nmos.beta, "vt_n": self.bridge_nmos.vt, "n_n": self.bridge_nmos.n,
            "beta_s": self.switch.beta, "vt_s": self.switch.vt, "n_s": self.switch.n,
            "beta_b": self.diode.beta, "vth_b": self.diode.vth, "vth_b_slope": self.diode.vth_slope,
            "n_b": self.diode.n, "g_off": self.diode.g_off,
            "c_in": self.c_in, "c_vx": self.c_vx,
            "vt_up": self.control.vt_up, "vt_down": self.control.vt_down,
            "g_cross": self.control.g_cross, "g_boot": self.control.g_boot,
        }

    @classmethod
    def from_card(cls, card):
        try:
            return cls(
                Device(card["beta_p"], card["vt_p"], card["n_p"]),
                Device(card["beta_n"], card["vt_n"], card["n_n"]),
                Device(card["beta_s"], card["vt_s"], card["n_s"]),
                Diode(card["beta_b"], card["vth_b"], card["vth_b_slope"], card["n_b"], card["g_off"]),
                Control(card["vt_up"], card["vt_down"], card["g_cross"], card["g_boot"]),
                card["c_in"], card["c_vx"],
            )
        except KeyError as error:
            raise FitError(f"model card: no parameter {error.args[0]}") from None

    def model_line(self, name="rectifier_model"):
        values = " ".join(f"{key}={value:.6g}" for key, value in self.card().items())
        return f".model {name} nourish_bridge {values}\n"


# figures at fixed points, for rows and for the datasheet: the leak at the vout of a 1.8 V peak
# coil with vx 0.5 V below it, and the threshold there
LEAK_VOUT = 1.2
LEAK_DROP = -0.5
PATH_DRIVE = 0.85
PATH_STEP = 1e-3


def path_resistance(parameters, ut):
    """One conducting path in cross-coupled mode (M1, M5 and M4), every gate driven by 0.85 V,
    from the slope at zero drain-source voltage."""
    total = 0.0
    for device in (parameters.bridge_pmos, parameters.switch, parameters.bridge_nmos):
        current = channel(device.beta, device.vt, device.n, PATH_DRIVE, PATH_DRIVE - PATH_STEP, ut)
        total += PATH_STEP / float(current)
    return total


def leak(diode, ut):
    """Reverse current of the bootstrapped M5, in uA."""
    return -1e6 * float(diode_current(diode, LEAK_VOUT, LEAK_DROP, ut))


def figures(parameters, ut):
    diode = parameters.diode
    return {
        "r_path_ohm": path_resistance(parameters, ut),
        "vth_boot_v": float(diode.vth + diode.vth_slope * (LEAK_VOUT - 1)),
        "vt_up_v": parameters.control.vt_up,
        "vt_down_v": parameters.control.vt_down,
        "g_cross_us": 1e6 * parameters.control.g_cross,
        "g_boot_us": 1e6 * parameters.control.g_boot,
        "c_in_pf": 1e12 * parameters.c_in,
        "c_vx_pf": 1e12 * parameters.c_vx,
    }
