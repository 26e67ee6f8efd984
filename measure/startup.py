import numpy as np

from measure.bench import report, run_folder
from measure.rings import oscillation_start, ring_frequency, ring_outputs
from measure.waves import edges, read_vcd, read_wrdata

TIMER_CYCLES_BEFORE_M = 32

# nets that must sit at one value while en is low, whatever state the circuit was in before
DISABLED_NETS = ("xdut.rail_t", "xdut.xcore.xgm_shunt_p", "xdut.xcore.xgm_source_p", "xdut.xcore.xgm_load_p",
                 "xdut.rail_p", "xdut.rail_n", "ph_t1", "ph_t1_b", "xdut.t1", "xdut.t1_b")

# each net is read as its mean over the 5 ns that end 1 ns before en rises
READ_SPAN = 5e-9
READ_LEAD = 1e-9


def disabled_spread(trace, enables, nets=DISABLED_NETS):
    """Largest difference of any net between two starts, read while en is low just before each rises.

    Returns (spread in V, net).
    """
    if len(enables) != 2:
        raise ValueError(f"{len(enables)} starts given, two needed")
    missing = [net for net in nets if net not in trace]
    if missing:
        raise ValueError(f"the trace holds no {', '.join(missing)}")
    times = trace["time"]
    readings = {}
    for net in nets:
        values = []
        for enable in enables:
            inside = (times >= enable - READ_LEAD - READ_SPAN) & (times <= enable - READ_LEAD)
            if np.count_nonzero(inside) < 2:
                raise ValueError(f"{net}: no samples in the {READ_SPAN * 1e9:g} ns before the start at {enable:.6g} s")
            values.append(float(np.mean(trace[net][inside])))
        readings[net] = abs(values[1] - values[0])
    worst = max(readings, key=readings.get)
    return readings[worst], worst


def starts_of(waves):
    """The two enables, power-up and restart, with the end of the first run."""
    rising = edges(waves["d_en"], rising=True)
    falling = edges(waves["d_en"], rising=False)
    if len(rising) != 2 or len(falling) != 1 or not rising[0] < falling[0] < rising[1]:
        raise ValueError(f"en must rise, fall and rise again; it rose at {list(rising)} and fell at {list(falling)} s")
    return float(rising[0]), float(falling[0]), float(rising[1])


def oscillation(waves, enabled, stop=None):
    """Time from enable until each ring runs steadily, by ring."""
    return {ring: oscillation_start(edges(waves[f"d_{ring}1"], rising=True, start=enabled, stop=stop)) - enabled
            for ring in ("p", "n", "t")}


def main():
    folder = run_folder()
    waves = read_vcd(folder / "startup.vcd")
    trace = read_wrdata(folder / "disabled.txt")
    enabled, disabled, restarted = starts_of(waves)

    # power-up, then the restart
    for start, stop in ((enabled, disabled), (restarted, None)):
        starts = oscillation(waves, start, stop)
        report("oscillation_ns", max(starts.values()) * 1e9)
        for ring, time in starts.items():
            report(f"oscillation_{ring}_ns", time * 1e9)

    spread, _ = disabled_spread(trace, (enabled, restarted))
    report("disabled_spread_mv", spread * 1e3)

    # the logic starts counting M after 32 timer cycles
    timer = ring_outputs(waves, "t")
    rising = edges(timer[0], rising=True, start=enabled, stop=disabled)
    if len(rising) < TIMER_CYCLES_BEFORE_M + 12:
        raise SystemExit(f"the timer made only {len(rising)} cycles after enable")
    at_m = ring_frequency(timer, rising[TIMER_CYCLES_BEFORE_M], rising[TIMER_CYCLES_BEFORE_M + 10])
    final = ring_frequency(timer, rising[-12], rising[-1])
    report("timer_mhz_at_m", at_m / 1e6)
    report("timer_mhz", final / 1e6)
    report("timer_error_at_m_pct", (at_m / final - 1) * 100)


if __name__ == "__main__":
    main()
