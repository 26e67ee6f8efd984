from measure.bench import report, run_folder
from measure.frames import held_m, windows
from measure.rings import ring_frequency, ring_outputs
from measure.waves import read_vcd

FRAMES = 2


def main():
    waves = read_vcd(run_folder() / "frames.vcd")
    frames = windows(waves)
    if len(frames) < FRAMES:
        raise SystemExit(f"{len(frames)} complete count windows after enable, {FRAMES} needed")
    marked = [frame.marked for frame in frames]
    report("window_ns", min(marked) * 1e9)
    report("window_ns", max(marked) * 1e9)

    # the timer's rate over the windows, beside the counts of half cycles
    report("m", held_m(waves, frames[-1].stop))
    report("timer_mhz", ring_frequency(ring_outputs(waves, "t"), frames[0].start, frames[-1].stop) / 1e6)


if __name__ == "__main__":
    main()
