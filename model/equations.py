"""Code of the tapped line against the monitored rail: stage delay, tap crossing times and the sampling window."""

from dataclasses import dataclass

import numpy as np

TAPS = 127
# first stage of the second row, one row height from the last stage of the first
TURN_TAP = 65
# nominal clk_in period
PERIOD = 8.0e-9


def stage_delay(rail, tau0, vt, alpha):
    """Alpha-power law: tau(V) = tau0 V / (V - Vt)^alpha."""
    rail = np.asarray(rail, dtype=float)
    if np.any(rail <= vt):
        raise ValueError(f"rail at or below the fitted threshold {vt:.3f} V")
    return tau0 * rail / (rail - vt) ** alpha


def fit_stage_delay(rails, delays):
    """tau0, Vt and alpha of the alpha-power law through the stage delays, least squares in log delay.

    For each Vt the law is linear in log tau0 and alpha, so Vt is searched on a 0.5 mV grid."""
    rails = np.asarray(rails, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if rails.shape != delays.shape or rails.size < 3:
        raise ValueError("the fit needs a stage delay at three or more rails")
    if np.any(~np.isfinite(delays)) or np.any(delays <= 0):
        raise ValueError("stage delays must be positive numbers")
    best = None
    for vt in np.arange(0.0, rails.min() - 0.05, 0.5e-3):
        basis = np.column_stack([np.ones_like(rails), -np.log(rails - vt)])
        target = np.log(delays) - np.log(rails)
        solution, _, _, _ = np.linalg.lstsq(basis, target, rcond=None)
        residual = float(np.sum((basis @ solution - target) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(np.exp(solution[0])), float(vt), float(solution[1]))
    if best is None:
        raise ValueError("no threshold below the lowest rail to search")
    return best[1:]


def line_fit(delays, turn_tap=TURN_TAP, first=2):
    """Tap 1's crossing, the stage delay and the turn's extra delay, from one launch's tap crossing times.

    delays[k - 1] is tap k's crossing time after the launch, nan where it never crossed. Tap 1 is left out
    of the fit because its input is the launch buffer, not a stage. The turn term is nan when fewer
    than three taps past the turn crossed."""
    delays = np.asarray(delays, dtype=float)
    taps = np.arange(1, delays.size + 1)
    crossed = np.isfinite(delays) & (taps >= first)
    if np.sum(crossed) < 4:
        raise ValueError("fewer than four taps crossed, so the stage delay can't be fitted")
    past = crossed & (taps >= turn_tap)
    columns = [np.ones(np.sum(crossed)), taps[crossed] - 1.0]
    if np.sum(past) >= 3:
        columns.append((taps[crossed] >= turn_tap).astype(float))
    solution, _, _, _ = np.linalg.lstsq(np.column_stack(columns), delays[crossed], rcond=None)
    turn = float(solution[2]) if len(solution) == 3 else float("nan")
    return float(solution[0]), float(solution[1]), turn


def straight_line(x, y):
    """Offset and slope of y = offset + slope x, least squares."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.shape != y.shape or np.ptp(x) == 0:
        raise ValueError("a straight line needs two or more distinct points")
    slope, offset = np.polyfit(x, y, 1)
    return float(offset), float(slope)


@dataclass
class Parameters:
    """One corner's fitted model. Times in seconds, rails in volts."""

    tau0: float
    vt: float
    alpha: float
    # tap 1's crossing after the launch: t1 = first_offset + first_slope tau(V)
    first_offset: float
    first_slope: float
    # the turn's extra delay, as a fraction of tau(V)
    turn_ratio: float
    # launch to the mean strobe leaf, and each leaf's offset from that mean
    window: float
    leaf_offsets: np.ndarray
    # the flip-flops' aperture after the leaf: aperture_offset + aperture_slope tau(V)
    aperture_offset: float
    aperture_slope: float

    def tau(self, rail):
        return stage_delay(rail, self.tau0, self.vt, self.alpha)

    def crossing(self, rail):
        """t1 + (k - 1) tau(V) + turn(k) for taps 1 to 127."""
        tau = self.tau(rail)
        taps = np.arange(1, TAPS + 1)
        first = self.first_offset + self.first_slope * tau
        return first + (taps - 1) * tau + np.where(taps >= TURN_TAP, self.turn_ratio * tau, 0.0)

    def effective_window(self, rail):
        """Launch to the instant at which each tap's flip-flop samples."""
        aperture = self.aperture_offset + self.aperture_slope * self.tau(rail)
        return self.window + np.asarray(self.leaf_offsets[:TAPS]) + aperture

    def code(self, rail):
        """Taps whose crossing falls inside their flip-flop's window, at most 127."""
        return int(np.sum(self.crossing(rail) <= self.effective_window(rail)))

    def step_rail(self, tap, low, high):
        """Rail at which the tap's crossing meets its window, by bisection; nan outside low to high."""
        def margin(rail):
            return self.effective_window(rail)[tap - 1] - self.crossing(rail)[tap - 1]
        if margin(low) >= 0 or margin(high) < 0:
            return float("nan")
        for _ in range(40):
            middle = (low + high) / 2
            if margin(middle) >= 0:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def widest_step(self, low, high):
        """Widest whole code step between the two rails."""
        rails = [self.step_rail(tap, low, high) for tap in range(1, TAPS + 1)]
        widths = [later - earlier for earlier, later in zip(rails, rails[1:])
                  if np.isfinite(earlier) and np.isfinite(later)]
        if not widths:
            raise ValueError(f"no whole code step between {low} and {high} V")
        return max(widths)

    def duty_sensitivity(self, rail):
        """Code per percent of clk_in duty cycle: one percent moves the falling edge by a hundredth of the period."""
        return PERIOD / 100 / self.tau(rail)


def code_sigma(code, stage_sigma, tau, edge_sigma=0.0):
    """Sigma of the code in LSB from stage delays that vary independently, and any spread of the window's edges."""
    return float(np.sqrt(code * stage_sigma ** 2 + edge_sigma ** 2) / tau)


def worst_error(model_codes, transistor_codes):
    """Largest absolute difference between the model's codes and the transistors' at the same rails."""
    if set(model_codes) != set(transistor_codes) or not model_codes:
        raise ValueError("the model and the transistors must give codes at the same rails")
    return max(abs(int(model_codes[rail]) - int(transistor_codes[rail])) for rail in model_codes)
