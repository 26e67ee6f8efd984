"""A VCD file from change lists, for the synthetic runs of the post-script tests."""


def write_vcd(path, signals):
    """signals maps a name to (initial value, [(time, value), ...])."""
    codes = {name: chr(33 + index) for index, name in enumerate(signals)}
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in signals]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"{initial}{codes[name]}" for name, (initial, _) in signals.items()]
    lines.append("$end")
    tick = None
    for at, code, value in sorted((round(time * 1e15), codes[name], value)
                                  for name, (_, changes) in signals.items() for time, value in changes):
        if at != tick:
            lines.append(f"#{at}")
            tick = at
        lines.append(f"{value}{code}")
    path.write_text("\n".join(lines) + "\n")
