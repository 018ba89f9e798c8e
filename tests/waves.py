"""Known-answer clock waveforms for the measurement tests."""


def clock_rows(frequency, stop, points, edge=0.02, high=1.0):
    """(time, level) of a trapezoid clock whose frequency may follow time; `frequency` is a number or a function."""
    law = frequency if callable(frequency) else (lambda moment: frequency)
    rows, phase, moment = [], 0.0, 0.0
    step = 1 / law(0.0) / points
    while moment <= stop:
        share = phase % 1.0
        if share < edge:
            level = share / edge
        elif share < 0.5:
            level = 1.0
        elif share < 0.5 + edge:
            level = 1 - (share - 0.5) / edge
        else:
            level = 0.0
        rows.append((moment, level * high))
        phase += step * law(moment)
        moment += step
    return rows
