#!/usr/bin/env python3
# =============================================================================
# plot_loop.py: lock transient plot from a loop bench run
# =============================================================================
# Usage: python3 tools/plot_loop.py RUN_FOLDER/updates.csv doc/lock_tt.png "title"

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target, title):
    table = np.genfromtxt(source, delimiter=",", names=True)
    if table.size == 0:
        sys.exit(f"{source}: no update rows")
    figure, (code_axis, error_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))

    # adjuster value and lock
    code_axis.step(table["update"], table["s"], where="post", label="adjuster value s")
    locked = table["update"][table["locked"] > 0]
    if len(locked):
        code_axis.axvline(locked[0], color="gray", linestyle="--", label="lock asserted")
    code_axis.set_ylabel("s (LSB)")
    code_axis.legend(loc="upper right", fontsize=8)

    # quadrature error at the pins
    error_axis.plot(table["update"], table["iq_error_ps"], "o-", label="I-to-Q error")
    error_axis.plot(table["update"], table["worst_error_ps"], "s--", label="worst spacing error")
    error_axis.axhline(2.5, color="red", linewidth=0.8)
    error_axis.axhline(-2.5, color="red", linewidth=0.8)
    error_axis.set_xlabel("update cycle after reset release")
    error_axis.set_ylabel("error at the pins (ps)")
    error_axis.legend(loc="upper right", fontsize=8)

    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__ or "usage: plot_loop.py updates.csv out.png title")
    main(*sys.argv[1:])
