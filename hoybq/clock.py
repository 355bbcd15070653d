"""The clock's period from the specification, and its duty limits, non-overlap gap and edges from the
clock design file."""
import dataclasses
import sys

from hoybq import cli, design
from hoybq.flow import specification

SPEC = design.ROOT / "specs" / "voiceband.toml"
CLOCK = design.ROOT / "design" / "clock.toml"
FIELDS = ("duty_least", "duty_most", "gap_us", "edge_ns")


@dataclasses.dataclass(frozen=True)
class Timing:
    period: float
    duty_least: float
    duty_most: float
    gap: float
    edge: float

    @property
    def hz(self):
        return 1 / self.period

    def phase(self, duty):
        """Width of phase 1 (CLK high) at this duty, less its two gaps."""
        return duty * self.period - 2 * self.gap


def load(spec=SPEC, path=CLOCK):
    period = specification.load(spec).period
    table = design.load(path)
    where = design.shown(path)
    design.only(table, FIELDS, where)
    least, most = (design.require_positive(table, name, where) for name in ("duty_least", "duty_most"))
    if not least <= most < 1:
        raise design.DesignError(f"{where}: duty_least and duty_most must rise and stay under 1, "
                                 f"not {least:g} and {most:g}")
    gap_us = design.require_positive(table, "gap_us", where)
    edge_ns = design.require_positive(table, "edge_ns", where)
    gap, edge = gap_us * 1e-6, edge_ns * 1e-9
    if edge_ns > 1e3 * gap_us * (1 + 1e-12):
        raise design.DesignError(f"{where}: edges of {edge * 1e9:g} ns are longer than the {gap * 1e6:g} us gap, "
                                 f"so the phases would overlap")
    timing = Timing(period, least, most, gap, edge)
    for duty in (least, 1 - most):
        if timing.phase(duty) <= edge:
            raise design.DesignError(f"{where}: a gap of {gap * 1e6:g} us leaves no phase at duty {duty:g}")
    return timing


if __name__ == "__main__":
    sys.exit(cli.library("hoybq.clock"))
