from measure.bench import report, run_folder
from measure.rings import oscillation_start, ring_frequency
from measure.waves import edges, read_vcd

TIMER_CYCLES_BEFORE_M = 64


def main():
    waves = read_vcd(run_folder() / "startup.vcd")
    enable = edges(waves["d_en"], rising=True)
    if len(enable) != 1:
        raise SystemExit(f"expected one rising edge of en, found {len(enable)}")
    enabled = enable[0]

    starts = {}
    for ring in ("p", "n", "t"):
        rising = edges(waves[f"d_{ring}1"], rising=True, start=enabled)
        starts[ring] = oscillation_start(rising) - enabled
    report("oscillation_ns", max(starts.values()) * 1e9)
    for ring, start in starts.items():
        report(f"oscillation_{ring}_ns", start * 1e9)

    # the logic starts counting M after 64 timer cycles
    timer = [waves[f"d_t{phase}"] for phase in (1, 2, 3)]
    rising = edges(timer[0], rising=True, start=enabled)
    if len(rising) < TIMER_CYCLES_BEFORE_M + 12:
        raise SystemExit(f"the timer made only {len(rising)} cycles after enable")
    at_m = ring_frequency(timer, rising[TIMER_CYCLES_BEFORE_M], rising[TIMER_CYCLES_BEFORE_M + 10])
    final = ring_frequency(timer, rising[-12], rising[-1])
    report("timer_mhz_at_m", at_m / 1e6)
    report("timer_mhz", final / 1e6)
    report("timer_error_at_m_pct", (at_m / final - 1) * 100)


if __name__ == "__main__":
    main()
