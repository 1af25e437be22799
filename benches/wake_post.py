"""Figures of the wake bench from the waveforms that wake.sp writes."""

import os
import sys

from measure import (MeasureError, check_hold, direction_held, read_columns, read_op, release_error, sequencer_edges,
                     tone_gain_db, wake_events, wake_time)

# output window around the read-mode value
WINDOW = 5e-3
# span after the release in which the release error is taken
RELEASE_SPAN = 200e-9
# the tone is fitted from this long after it starts
TONE_SETTLE = 1e-6
# logic levels that the read-mode pulls must give: en at vdd_dig (1.6 V or more), boost at
# vss, dir at either
EN_HIGH = 1.4
LOGIC_LOW = 0.1
# dir must hold its read-mode level within this from just after en rises
DIR_BAND = 0.2
DIR_SETTLE = 2e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        read = read_op(os.path.join(folder, "wake_read.dat"), ["en_read", "boost_read", "dir_read", "out_read"])
        if read["en_read"] < EN_HIGH or abs(read["boost_read"]) > LOGIC_LOW or \
                LOGIC_LOW < read["dir_read"] < EN_HIGH:
            raise MeasureError(f"the read-mode op has en at {read['en_read']:.3g} V, boost at "
                               f"{read['boost_read']:.3g} V and dir at {read['dir_read']:.3g} V")
        out_read = read["out_read"]
        wave = read_columns(os.path.join(folder, "wake_tran.dat"), ["out", "wake", "en", "boost", "dir", "sig"])
        time = wave["time"]
        signals = (wave["out"], wave["wake"], wave["boost"], wave["sig"])

        t_enable, t_boost, t_release = sequencer_edges(time, wave["en"], wave["boost"])
        check_hold(t_boost, t_release)
        direction_held(time, wave["dir"], t_enable + DIR_SETTLE, read["dir_read"], DIR_BAND)

        wake_s, reason = wake_time(time, *signals, out_read, WINDOW)
        release_mv = release_error(time, *signals, out_read, RELEASE_SPAN) * 1e3
        _, _, t_tone = wake_events(time, *signals[1:])
        gain = tone_gain_db(time, wave["out"], wave["sig"], t_tone + TONE_SETTLE)
    except MeasureError as error:
        print(f"wake measure failed: {error}")
        return 1

    print(f"t_en_rise_us = {t_enable * 1e6:.5g}")
    print(f"t_boost_rise_us = {t_boost * 1e6:.5g}")
    print(f"t_boost_fall_us = {t_release * 1e6:.5g}")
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
