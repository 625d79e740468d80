"""Small PNG plots for the datasheet and the sweeps' record."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 90


def new(title):
    figure, axis = pyplot.subplots(figsize=SIZE)
    axis.set_title(title, fontsize=8)
    axis.grid(True, linewidth=0.3)
    return figure, axis


def new_pair(title):
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True)
    top.set_title(title, fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    return figure, (top, bottom)


def save(figure, axis, path):
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
