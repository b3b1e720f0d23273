"""Reach arithmetic after Matzke and wire arithmetic after the Weste and Harris wires lecture."""
from __future__ import annotations

import math
from decimal import Context, Decimal, Inexact, MAX_EMAX, MIN_EMIN

import numpy as np
from scipy.optimize import minimize

from ..core.errors import OlraError

# Weste and Harris, CMOS VLSI Design, Lecture 8: Wires, Capacitance Trends
EPSILON_0 = 8.85e-3          # fF/um (8.85e-14 F/cm)
K_SILICON_DIOXIDE = 3.9

# Weste and Harris, CMOS VLSI Design, Lecture 8: Wires, Capacitance Formula. The report prints
# these beside a measured error as the lecture's own claim. They are never a pass mark.
EMPIRICAL_CAPACITANCE_ACCURACY = 0.06
EMPIRICAL_CAPACITANCE_MAX_ASPECT_RATIO = 3.3

# Architecture default for gate density
UTILISATION = 0.5


# Input checks

def finite(name: str, value) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise OlraError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise OlraError(f"{name} must be a finite number, not {value!r}")
    return number


def positive(name: str, value) -> float:
    number = finite(name, value)
    if number <= 0:
        raise OlraError(f"{name} must be above zero, not {value!r}")
    return number


def non_negative(name: str, value) -> float:
    number = finite(name, value)
    if number < 0:
        raise OlraError(f"{name} must not be negative, not {value!r}")
    return number


def _share(name: str, value) -> float:
    number = non_negative(name, value)
    if number > 1:
        raise OlraError(f"{name} is a share from 0 to 1, not {value!r}")
    return number


# Reach (Matzke, Will Physical Scalability Sabotage Performance Gains?)

def reachable_gates(drive_distance: float, die_side: float, gates_on_die: float) -> float:
    """Gates inside a square drive region of side drive_distance on a square die.

    The region holds the die's gates times the ratio of the two areas (Scalability projections).
    """
    drive_distance = positive("drive distance", drive_distance)
    die_side = positive("die side", die_side)
    gates_on_die = positive("gates on die", gates_on_die)
    # A region wider than the die still holds only the die, so the area ratio stops at 1.
    return gates_on_die * min(1.0, (drive_distance / die_side) ** 2)


def exact_product(a, b) -> Decimal:
    """a x b of two decimals (or their text) without rounding."""
    a, b = Decimal(a), Decimal(b)
    # The default context keeps 28 digits and would round a long share up to the next integer.
    digits = len(a.as_tuple().digits) + len(b.as_tuple().digits)
    exact = Context(prec=digits, Emax=MAX_EMAX, Emin=MIN_EMIN, traps=[Inexact])
    return exact.multiply(a, b)


def _decimal(value) -> Decimal:
    return value if isinstance(value, Decimal) else Decimal(str(value))


def clock_hops(gate_delays_per_clock, wire_share) -> int:
    """Whole drive distances a signal covers in one clock (Clock speed trends)."""
    non_negative("gate delays per clock", gate_delays_per_clock)
    _share("wire share", wire_share)
    # Floor in decimal, because binary floats put 100 x 0.29 at 28.999999999999996.
    return math.floor(exact_product(_decimal(gate_delays_per_clock), _decimal(wire_share)))


def clock_reach(gate_delays_per_clock: float, wire_share: float, drive_distance: float) -> float:
    """Distance covered in one clock, in the unit of drive_distance (Clock speed trends)."""
    drive_distance = positive("drive distance", drive_distance)
    return clock_hops(gate_delays_per_clock, wire_share) * drive_distance


def reach_share(reach: float, die_side: float) -> float:
    """Reach as a share of the die side. Above 1 the die is crossed within the clock."""
    return non_negative("reach", reach) / positive("die side", die_side)


def gate_density_per_mm2(cell_area_um2: float, utilisation: float = UTILISATION) -> float:
    """Gates per mm2 from a reference cell's area in um2 (nand2_1 in the architecture)."""
    cell_area_um2 = positive("cell area", cell_area_um2)
    utilisation = _share("utilisation", utilisation)
    if utilisation == 0:
        raise OlraError("utilisation must be above zero")
    return 1e6 / cell_area_um2 * utilisation


# Wire RC (Weste and Harris, CMOS VLSI Design, Lecture 8: Wires)

def wire_resistance(sheet_ohm_per_square: float, length: float, width: float) -> float:
    """Sheet resistance times the number of squares (Wire Resistance)."""
    sheet = positive("sheet resistance", sheet_ohm_per_square)
    return sheet * positive("wire length", length) / positive("wire width", width)


def wire_capacitance(c_per_length: float, length: float) -> float:
    return positive("capacitance per length", c_per_length) * positive("wire length", length)


def effective_capacitance(c_ground: float, c_adjacent: float, miller_factor: float) -> float:
    """C_gnd + MCF x C_adj (Miller Coupling Factor).

    The MCF runs from 0 (neighbour switching the same way) to 2 (switching the opposite way).
    """
    c_ground = non_negative("ground capacitance", c_ground)
    c_adjacent = non_negative("adjacent capacitance", c_adjacent)
    miller_factor = finite("Miller coupling factor", miller_factor)
    if not 0 <= miller_factor <= 2:
        raise OlraError(f"Miller coupling factor must lie from 0 to 2, not {miller_factor!r}")
    total = c_ground + miller_factor * c_adjacent
    if total <= 0:
        raise OlraError("effective capacitance is zero: no ground capacitance and no coupling")
    return total


def rc_delay(r: float, c: float) -> float:
    """R x C_eff, as the crosstalk delay example uses it (no ln 2)."""
    return positive("resistance", r) * positive("capacitance", c)


def empirical_capacitance_per_length(width: float, thickness: float, height: float,
                                     k: float = K_SILICON_DIOXIDE) -> float:
    """Capacitance Formula for a wire above a ground plane, in fF/um for w, t, h in um.

    Neighbours in the same layer and layers above are not counted by the formula.
    """
    width = positive("wire width", width)
    thickness = positive("wire thickness", thickness)
    height = positive("height above the plane", height)
    k = positive("dielectric constant", k)
    w_over_h = width / height
    t_over_h = thickness / height
    return k * EPSILON_0 * (w_over_h + 0.77 + 1.06 * w_over_h ** 0.25 + 1.06 * t_over_h ** 0.5)


# Repeaters (Weste and Harris, CMOS VLSI Design, Lecture 8: Wires, Repeater Design)
#
# R is the resistance of a unit-width repeater (R/W at width W), C_gate its input capacitance
# per unit width (C'), R_w and C_w the wire's resistance and capacitance per unit length.

def _repeater_inputs(r: float, c_gate: float, r_wire: float, c_wire: float):
    return (positive("repeater resistance", r), positive("repeater gate capacitance", c_gate),
            positive("wire resistance per length", r_wire),
            positive("wire capacitance per length", c_wire))


def repeater_spacing(r: float, c_gate: float, r_wire: float, c_wire: float) -> float:
    """l/N = sqrt(2 R C' / (R_w C_w)) (Repeater Results)."""
    r, c_gate, r_wire, c_wire = _repeater_inputs(r, c_gate, r_wire, c_wire)
    return math.sqrt(2 * r * c_gate / (r_wire * c_wire))


def repeater_size(r: float, c_gate: float, r_wire: float, c_wire: float) -> float:
    """W = sqrt(R C_w / (R_w C')) (Repeater Results)."""
    r, c_gate, r_wire, c_wire = _repeater_inputs(r, c_gate, r_wire, c_wire)
    return math.sqrt(r * c_wire / (r_wire * c_gate))


def repeater_delay_per_length(r: float, c_gate: float, r_wire: float, c_wire: float) -> float:
    """t_pd / l = (2 + sqrt 2) sqrt(R C' R_w C_w) (Repeater Results)."""
    r, c_gate, r_wire, c_wire = _repeater_inputs(r, c_gate, r_wire, c_wire)
    return (2 + math.sqrt(2)) * math.sqrt(r * c_gate * r_wire * c_wire)


def repeated_wire_delay_per_length(r: float, c_gate: float, r_wire: float, c_wire: float,
                                   size: float, spacing: float) -> float:
    """Elmore delay of one repeater and its segment, divided by the segment length.

    Per segment: R C' + (R/W) C_w D + R_w D C' W + R_w C_w D^2 / 2, with D the spacing.
    """
    r, c_gate, r_wire, c_wire = _repeater_inputs(r, c_gate, r_wire, c_wire)
    size = positive("repeater size", size)
    spacing = positive("repeater spacing", spacing)
    segment = (r * c_gate + r / size * c_wire * spacing + r_wire * spacing * c_gate * size
               + r_wire * c_wire * spacing ** 2 / 2)
    return segment / spacing


def optimise_repeaters(r: float, c_gate: float, r_wire: float,
                       c_wire: float) -> tuple[float, float, float]:
    """(W, spacing, delay per length) at the numerical minimum of the repeated-wire delay."""
    r, c_gate, r_wire, c_wire = _repeater_inputs(r, c_gate, r_wire, c_wire)

    # Delay per length as a sum of monomials in W and D
    coefficients = np.array([r * c_gate, r * c_wire, r_wire * c_gate, r_wire * c_wire / 2])
    exponents = np.array([[0.0, -1.0], [-1.0, 0.0], [1.0, 0.0], [0.0, 1.0]])

    # We minimise log(delay) over (log W, log D). That is a log-sum-exp of affine terms, so it is
    # convex with a gradient of order 1 whatever the units. The fixed start W = 1, D = 1 then
    # only costs iterations.
    log_coefficients = np.log(coefficients)

    def objective(x):
        terms = log_coefficients + exponents @ x
        peak = terms.max()
        weights = np.exp(terms - peak)
        total = weights.sum()
        return peak + math.log(total), exponents.T @ (weights / total)

    result = minimize(objective, np.zeros(2), jac=True, method="BFGS",
                      options={"gtol": 1e-11, "maxiter": 500})
    if not np.all(np.isfinite(result.x)) or np.max(np.abs(result.jac)) > 1e-8:
        raise OlraError(f"repeater optimisation did not converge: {result.message}")
    size, spacing = (float(value) for value in np.exp(result.x))
    return size, spacing, repeated_wire_delay_per_length(r, c_gate, r_wire, c_wire, size, spacing)
