"""Figures of the wake bench from the waveforms that wake.sp writes."""

import os
import sys

from measure import MeasureError, read_columns, read_value, release_error, tone_gain_db, wake_events, wake_time

# output window around the read-mode value
WINDOW = 5e-3
# span after the release in which the release error is taken
RELEASE_SPAN = 200e-9
# the tone is fitted from this long after it starts
TONE_SETTLE = 1e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        out_read = read_value(os.path.join(folder, "wake_read.dat"))
        wave = read_columns(os.path.join(folder, "wake_tran.dat"), ["out", "wake", "boost", "sig"])
        time = wave["time"]
        signals = (wave["out"], wave["wake"], wave["boost"], wave["sig"])

        wake_s, reason = wake_time(time, *signals, out_read, WINDOW)
        release_mv = release_error(time, *signals, out_read, RELEASE_SPAN) * 1e3
        _, _, t_tone = wake_events(time, *signals[1:])
        gain = tone_gain_db(time, wave["out"], wave["sig"], t_tone + TONE_SETTLE)
    except MeasureError as error:
        print(f"wake measure failed: {error}")
        return 1

    print(f"out_read_mv = {out_read * 1e3:.4g}")
    if wake_s is None:
        print(f"t_wake_us has no value: {reason}")
    else:
        print(f"t_wake_us = {wake_s * 1e6:.4g}")
    print(f"release_error_mv = {release_mv:.4g}")
    print(f"read_gain_db = {gain:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
