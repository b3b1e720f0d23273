"""Measurement plans for the arc and leakage decks: which .meas lines, and what they mean.

Every threshold comes from the kit Liberty's header (olra.core.liberty_header.read_kit_header); nothing here
types one in. Times are in seconds inside the decks and in ns in Liberty.
"""
from __future__ import annotations

from dataclasses import dataclass

from .errors import OlraError
from .spice import spice_number

# Sizing of each transient from the expected delay (architecture section 4.4): the window after
# each edge is WINDOW_DELAYS expected delays, the maximum step 1 / STEPS_PER_DELAY of one.
# The expected delay is 0.5 x ramp + stages' own delay + ln2 x R x (load + C), with R = R_EST /
# drive and C = C_SELF x drive for a cell of drive strength N (the _N of its name). R_EST and
# C_SELF are a deliberately weak guess for an x1 sky130_fd_sc_hd driver, so the window is long,
# never short. A path of positive sense has a stage before the output stage (a buffer's, or
# mux2i_1's inverter on S), which adds ln2 x R_EST x C_SELF. Scaling with the drive keeps the
# step of a strong cell at a large load short: buf_8 at 5 pF would otherwise run at 345 ps a step
# against an edge of about 3 ns, and its rise_power there moved by 1.4 % between two extractions
# a unit apart in the sixth digit (run PWR-1 of reports/summary.md). An output that has not
# settled by the window's end fails the point (measure `v1`, `v2`).
WINDOW_DELAYS = 10
STEPS_PER_DELAY = 200
R_EST = 20e3      # ohm, x1 drive
C_SELF = 5e-15    # F, x1 drive
SETTLED = 0.05    # share of vdd within which the output must sit at each window's end
T_DELAY = 20e-12  # s before the first edge


@dataclass(frozen=True)
class Thresholds:
    """Shares of vdd (0..1) and the slew derate, as the kit header gives them."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float

    @classmethod
    def from_header(cls, h) -> "Thresholds":
        t = cls(h.input_threshold_pct_rise / 100, h.input_threshold_pct_fall / 100,
                h.output_threshold_pct_rise / 100, h.output_threshold_pct_fall / 100,
                h.slew_lower_threshold_pct_rise / 100, h.slew_upper_threshold_pct_rise / 100,
                h.slew_lower_threshold_pct_fall / 100, h.slew_upper_threshold_pct_fall / 100,
                h.slew_derate_from_library)
        if (t.slew_lower_rise, t.slew_upper_rise) != (t.slew_lower_fall, t.slew_upper_fall):
            raise OlraError("rise and fall slew thresholds differ; the arc deck has one ramp")
        if not 0 <= t.slew_lower_rise < t.slew_upper_rise <= 1 or t.derate <= 0:
            raise OlraError(f"slew thresholds or derate out of range: {t}")
        for share in (t.input_rise, t.input_fall, t.output_rise, t.output_fall):
            if not 0 < share < 1:
                raise OlraError(f"a delay threshold lies outside 0 to 100 %: {t}")
        return t

    def ramp(self, slew: float) -> float:
        """0 -> 100 % ramp time of a straight ramp whose table slew is `slew` (same unit)."""
        return slew * self.derate / (self.slew_upper_rise - self.slew_lower_rise)

    def table_slew(self, measured: float) -> float:
        """Liberty transition from a measured lower -> upper threshold time."""
        return measured / self.derate


@dataclass(frozen=True)
class ArcPoint:
    """One grid point's timing: seconds of ramp, window, stop and step."""
    ramp: float
    win: float
    tstop: float
    tmax: float


def sizing(slew_s: float, load_f: float, th: Thresholds, drive: int = 1,
           sense: str = "negative_unate") -> ArcPoint:
    if not (isinstance(drive, int) and drive >= 1):
        raise OlraError(f"a drive strength is a whole number of at least 1, not {drive!r}")
    if sense not in ("positive_unate", "negative_unate"):
        raise OlraError(f"a side state has one sense, not '{sense}'")
    ramp = th.ramp(slew_s)
    first_stage = 0.6931 * R_EST * C_SELF if sense == "positive_unate" else 0.0
    expected = (0.5 * ramp + first_stage
                + 0.6931 * (R_EST / drive) * (load_f + C_SELF * drive))
    win = WINDOW_DELAYS * expected
    tmax = expected / STEPS_PER_DELAY
    # Two steps past the second window's end, so that every .meas point lies inside the run.
    tstop = T_DELAY + 2 * (ramp + win) + 2 * tmax
    return ArcPoint(ramp, win, tstop, tmax)


ARC_NAMES = ["d1", "t1", "d2", "t2", "e1", "e2", "l1", "l2", "q1", "q2", "h1", "h2", "v1", "v2"]


def arc_meas(pin: str, out: str, sense: str, vdd: float, pt: ArcPoint,
             th: Thresholds) -> list[str]:
    """.meas lines of one point. Edge 1: the related pin rises; edge 2: it falls.

    d1/t1: delay and transition of the output's edge 1 (falling for negative sense);
    d2/t2: the same for edge 2; e1/e2: charge from VPWR over each edge's window; l1/l2: charge
    into the load over the same windows; q1/q2: charge into the related pin; h1/h2: charge into
    the related pin until it crosses the output delay threshold of its own edge, where a cell
    driving it ends its delay; v1/v2: the output at each window's end.
    """
    if sense not in ("positive_unate", "negative_unate"):
        raise OlraError(f"a side state has one sense, not '{sense}'")
    o1 = "RISE" if sense == "positive_unate" else "FALL"
    o2 = "FALL" if o1 == "RISE" else "RISE"
    v = lambda share: spice_number(share * vdd)
    end1 = T_DELAY + pt.ramp + pt.win
    end2 = end1 + pt.ramp + pt.win
    vo1 = th.output_rise if o1 == "RISE" else th.output_fall
    vo2 = th.output_rise if o2 == "RISE" else th.output_fall
    lo1, hi1 = ((th.slew_lower_rise, th.slew_upper_rise) if o1 == "RISE"
                else (th.slew_upper_fall, th.slew_lower_fall))
    lo2, hi2 = ((th.slew_lower_rise, th.slew_upper_rise) if o2 == "RISE"
                else (th.slew_upper_fall, th.slew_lower_fall))
    t = spice_number
    half1 = T_DELAY + pt.ramp * th.output_rise
    half2 = end1 + pt.ramp * (1 - th.output_fall)
    return [
        f"meas tran d1 TRIG v({pin}) VAL={v(th.input_rise)} RISE=1 "
        f"TARG v({out}) VAL={v(vo1)} {o1}=1",
        f"meas tran t1 TRIG v({out}) VAL={v(lo1)} {o1}=1 TARG v({out}) VAL={v(hi1)} {o1}=1",
        f"meas tran d2 TRIG v({pin}) VAL={v(th.input_fall)} FALL=1 "
        f"TARG v({out}) VAL={v(vo2)} {o2}=1",
        f"meas tran t2 TRIG v({out}) VAL={v(lo2)} {o2}=1 TARG v({out}) VAL={v(hi2)} {o2}=1",
        f"meas tran e1 INTEG i(vdd) FROM={t(T_DELAY)} TO={t(end1)}",
        f"meas tran e2 INTEG i(vdd) FROM={t(end1)} TO={t(end2)}",
        f"meas tran l1 INTEG i(vload) FROM={t(T_DELAY)} TO={t(end1)}",
        f"meas tran l2 INTEG i(vload) FROM={t(end1)} TO={t(end2)}",
        f"meas tran q1 INTEG i(vin_{pin}) FROM={t(T_DELAY)} TO={t(end1)}",
        f"meas tran q2 INTEG i(vin_{pin}) FROM={t(end1)} TO={t(end2)}",
        f"meas tran h1 INTEG i(vin_{pin}) FROM={t(T_DELAY)} TO={t(half1)}",
        f"meas tran h2 INTEG i(vin_{pin}) FROM={t(end1)} TO={t(half2)}",
        f"meas tran v1 FIND v({out}) AT={t(end1)}",
        f"meas tran v2 FIND v({out}) AT={t(end2)}",
    ]


def check_settled(values: dict[str, float], sense: str, vdd: float, label: str) -> None:
    """The output sits at its new rail at the end of each window, else the window was short."""
    if sense not in ("positive_unate", "negative_unate"):
        raise OlraError(f"{label}: a side state has one sense, not '{sense}'")
    missing = [n for n in ("v1", "v2") if n not in values]
    if missing:
        raise OlraError(f"{label}: no {', '.join(missing)} to check the output's rail")
    rail1 = vdd if sense == "positive_unate" else 0.0
    rail2 = vdd - rail1
    for name, rail in (("v1", rail1), ("v2", rail2)):
        if abs(values[name] - rail) > SETTLED * vdd:
            raise OlraError(f"{label}: output at {values[name]:.4g} V, not within "
                            f"{SETTLED * 100:.0f} % of {rail:.3g} V at the end of its window")
