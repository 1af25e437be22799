"""Figures of the direction change bench from the waveforms that dir_change.sp writes."""

import os
import sys

import numpy as np

from measure import MeasureError, boost_edges, check_hold, held_current, read_columns, read_op, release_error, \
    tone_gain_db, wake_events, wake_time

# output window around the new read-mode value
WINDOW = 5e-3
# span after the release in which the release error is taken
RELEASE_SPAN = 200e-9
# the tone is fitted from this long after it starts
TONE_SETTLE = 1e-6
# the selected sources are judged over the last half microsecond of the hold
HELD_SPAN = 0.5e-6
# logic levels in the new direction's read mode
LOGIC_HIGH = 1.4
LOGIC_LOW = 0.1


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        read = read_op(os.path.join(folder, "dir_read.dat"), ["dir_read", "boost_read", "out_read"])
        if abs(read["boost_read"]) > LOGIC_LOW or LOGIC_LOW < read["dir_read"] < LOGIC_HIGH:
            raise MeasureError(f"the read-mode op has dir at {read['dir_read']:.3g} V and boost at "
                               f"{read['boost_read']:.3g} V")
        out_read = read["out_read"]
        wave = read_columns(os.path.join(folder, "dir_tran.dat"),
                            ["out", "request", "boost", "top_p", "top_n", "bottom_p", "bottom_n", "sig"])
        time = wave["time"]

        # the request edge falls when the run starts in dir = 1, so it is taken as a move off its start
        request = np.abs(wave["request"] - wave["request"][0])
        signals = (wave["out"], request, wave["boost"], wave["sig"])
        _, _, t_tone = wake_events(time, *signals[1:])
        t_boost, t_release = boost_edges(time, wave["boost"])
        check_hold(t_boost, t_release)

        # dir = 1 selects top_n and bottom_p, dir = 0 top_p and bottom_n
        selected = ("top_n", "bottom_p") if read["dir_read"] > LOGIC_HIGH else ("top_p", "bottom_n")
        held_ma = min(held_current(time, wave[name], wave["boost"], HELD_SPAN) for name in selected) * 1e3
        change_s, reason = wake_time(time, *signals, out_read, WINDOW)
        release_mv = release_error(time, *signals, out_read, RELEASE_SPAN) * 1e3
        gain = tone_gain_db(time, wave["out"], wave["sig"], t_tone + TONE_SETTLE)
    except MeasureError as error:
        print(f"direction change measure failed: {error}")
        return 1

    print(f"t_boost_fall_us = {t_release * 1e6:.5g}")
    print(f"out_read_mv = {out_read * 1e3:.4g}")
    if change_s is None:
        print(f"t_dir_us has no value: {reason}")
    else:
        print(f"t_dir_us = {change_s * 1e6:.4g}")
    print(f"release_error_mv = {release_mv:.4g}")
    print(f"i_held_ma = {held_ma:.4g}")
    print(f"read_gain_db = {gain:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
