"""Supply monitor: VSENSE/2 against VREF in a comparator with hysteresis, supplied from VSENSE, driving PUMP_OFF."""

from .. import limits, sim

PORTS = ["VSENSE", "VREF", "PUMP_OFF", "VSS"]

# benches and the figures each prints
BENCHES = {
    "trip": (sim.ROOT / "benches" / "monitor_trip.sp",
             ["rise_v", "fall_v", "hyst_mv", "power_nw", "early_mv", "high_gap_mv"]),
    "delay": (sim.ROOT / "benches" / "monitor_delay.sp", ["t_us", "rise_v"]),
}


def misses(bench, figures, corner):
    """The rows of signoff/monitor.toml on the bench that the figures miss at `corner`, as text; none for a pass."""
    return limits.misses(limits.bench_rows(bench, "monitor"), figures, corner)
