import numpy as np


def write_table(path, columns, stamp):
    """A waveform in the layout of ngspice's wrdata with wr_vecnames and wr_singlescale, under a stamp line."""
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    with open(path, "w") as handle:
        handle.write(stamp + "\n")
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
