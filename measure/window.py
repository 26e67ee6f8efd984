def start_half_cycles(m):
    """Half timer cycles from the accepted clock edge to the start of counting."""
    return (m + 29) // 30


def window_half_cycles(m):
    """Count window in half timer cycles, 5M/8 phase steps rounded to the nearest."""
    return (5 * m + 12) // 24


def window_ns(m, timer_hz):
    return window_half_cycles(m) / (2 * timer_hz) * 1e9


def expected_m(timer_hz, clock_hz=5e6):
    """Timer phase steps in one clock period, six a timer cycle."""
    return 6 * timer_hz / clock_hz
