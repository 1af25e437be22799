"""Shared pieces of the post-script tests: edges, the figure parser and the runner."""

import numpy as np

EDGE = 200e-12


def ramp(time, start, level=1.8):
    return level * np.clip((time - start) / EDGE, 0, 1)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return found


def run_post(main, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main()
    return code, capsys.readouterr().out
