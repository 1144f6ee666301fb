"""The datasheet's plots: small PNGs (600 x 400 px; the trim plot 600 x 520), one function a figure.

Each function takes the data already read (numpy arrays and plain numbers), draws one figure and
writes it; the caller names the source in the datasheet. Matplotlib with the Agg backend, no
display needed.
"""
import math

import matplotlib

matplotlib.use("Agg")
import matplotlib.ticker  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import F_SPEC  # noqa: E402

SIZE = (6.0, 4.0)     # inches, at DPI: 600 x 400 px
DPI = 100
COLOURS = {"tt": "black", "ss_hot_lowrc": "tab:blue", "ss_cold_highrc": "tab:cyan",
           "ff_cold_highrc": "tab:red", "ff_cold_lowrc": "tab:orange"}


def _colour(corner):
    return COLOURS.get(corner, None)


def _save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)


def _f_axis(ax):
    ax.set_xscale("log")
    ax.axvline(F_SPEC / 1e6, color="grey", lw=0.8, ls=":")
    ax.grid(True, which="major", lw=0.4, alpha=0.6)


def zt_bode(path, curves, floor_db, phase_limit_deg):
    """|Z_T| and its phase against frequency. curves: {corner: (f_hz, zt_complex)}."""
    fig, (mag, ph) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, (f, z) in curves.items():
        phase = np.degrees(np.unwrap(np.angle(z)))
        # the unwrapped phase taken into (-180, 180] at 149.3 MHz, where the loop runs
        k = int(np.argmin(np.abs(f - F_SPEC)))
        phase -= 360 * round(phase[k] / 360)
        mag.plot(f / 1e6, 20 * np.log10(np.abs(z)), color=_colour(corner), lw=1, label=corner)
        ph.plot(f / 1e6, phase, color=_colour(corner), lw=1)
    mag.axhline(floor_db, color="grey", lw=0.8, ls="--")
    mag.set_ylabel("|Z_T| (dBOhm)")
    mag.set_ylim(floor_db - 40, None)
    for lim in phase_limit_deg:
        ph.axhline(lim, color="grey", lw=0.8, ls="--")
    ph.set_ylabel("phase (deg)")
    ph.set_ylim(-270, 180)
    ph.set_yticks([-270, -180, -90, 0, 90, 180])
    ph.set_xlabel("frequency (MHz)")
    for ax in (mag, ph):
        _f_axis(ax)
    mag.legend(fontsize=7, ncol=3, loc="lower center")
    _save(fig, path)


def input_noise(path, curves, limit_pa):
    """Input-referred noise current density against frequency. curves: {corner: (f_hz, A/rtHz)}."""
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, (f, i_n) in curves.items():
        ax.plot(f / 1e6, i_n * 1e12, color=_colour(corner), lw=1, label=corner)
    ax.plot([F_SPEC / 1e6], [limit_pa], marker="v", color="grey", ls="none", label=f"limit {limit_pa:g}")
    ax.set_yscale("log")
    ticks = [t for t in (5, 10, 20, 50, 100, 200, 500, 1000) if ax.get_ylim()[0] <= t <= ax.get_ylim()[1]]
    ax.set_yticks(ticks, [f"{t:g}" for t in ticks])
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    _f_axis(ax)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("input noise (pA/rtHz)")
    ax.legend(fontsize=7, ncol=2)
    _save(fig, path)


def mismatch_histogram(path, groups, floor_db):
    """Histograms of |Z_T| over mismatch samples. groups: {label: array of dBOhm}."""
    fig, ax = plt.subplots(figsize=SIZE)
    everything = np.concatenate([np.asarray(v) for v in groups.values()])
    bins = np.arange(math.floor(min(everything.min(), floor_db) * 4) / 4,
                     math.ceil(everything.max() * 4) / 4 + 0.25, 0.125)
    for label, vals in groups.items():
        corner = label.split()[0]
        ax.hist(vals, bins=bins, color=_colour(corner), alpha=0.7, label=label)
    ax.axvline(floor_db, color="grey", lw=1, ls="--", label=f"limit {floor_db:g}")
    ax.set_xlabel("|Z_T| at 149.3 MHz (dBOhm)")
    ax.set_ylabel("samples")
    ax.legend(fontsize=7)
    ax.grid(True, lw=0.4, alpha=0.6)
    _save(fig, path)


def trim(path, codes, sweep, floor):
    """|Z_T|, the start-up margin at Rx 140 kOhm and the supply currents against the coarse code (fine
    at 1000), one colour a corner. sweep: {corner: {"zt_db", "margin", "idda_ma", "iddo_ma"}: arrays
    over codes}; floor: the margin's row (a dashed line)."""
    fig, (top, mid, bottom) = plt.subplots(3, 1, figsize=(SIZE[0], 5.2), sharex=True)
    labels = [format(int(c), "04b") for c in codes]
    for corner, s in sweep.items():
        colour = _colour(corner)
        top.plot(codes, s["zt_db"], marker="o", color=colour, lw=1, label=corner)
        mid.plot(codes, s["margin"], marker="o", color=colour, lw=1, label=corner)
        total = np.asarray(s["idda_ma"]) + np.asarray(s["iddo_ma"])
        bottom.plot(codes, total, marker="^", color=colour, lw=1, label=f"{corner} total")
        bottom.plot(codes, s["idda_ma"], color=colour, lw=0.8, ls="--", label=f"{corner} VDDA")
        bottom.plot(codes, s["iddo_ma"], color=colour, lw=0.8, ls=":", label=f"{corner} VDDO")
    mid.axhline(floor, color="grey", lw=1, ls="--")
    top.set_ylabel("|Z_T| (dBOhm)")
    mid.set_ylabel("margin, 140 kOhm")
    bottom.set_ylabel("supply (mA)")
    bottom.set_xlabel("coarse code TC[3:0] (fine TF = 1000)")
    bottom.set_xticks(codes, labels)
    top.legend(fontsize=7, ncol=2)
    bottom.legend(fontsize=6, ncol=2)
    for ax in (top, mid, bottom):
        ax.grid(True, lw=0.4, alpha=0.6)
    _save(fig, path)


def startup_margin(path, rx_ohm, margins, floor, marks_ohm):
    """|Z_T|/Rtot against Rx at each corner. margins: {corner: array over rx_ohm}."""
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, m in margins.items():
        ax.plot(rx_ohm / 1e3, m, color=_colour(corner), lw=1, label=corner)
    ax.axhline(floor, color="grey", lw=1, ls="--", label=f"{floor:g}")
    for rx in marks_ohm:
        ax.axvline(rx / 1e3, color="grey", lw=0.8, ls=":")
        ax.text(rx / 1e3, ax.get_ylim()[1], f" {rx / 1e3:g} k", fontsize=7, va="top")
    ax.set_yscale("log")
    ax.set_xlabel("Rx (kOhm)")
    ax.set_ylabel("start-up margin |Z_T|/Rtot")
    ax.grid(True, which="both", lw=0.4, alpha=0.6)
    ax.legend(fontsize=7)
    _save(fig, path)
