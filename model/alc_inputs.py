"""The envelope model's inputs, read from the transistor runs at forced VCTL (architecture, Beyond the
first specification, envelope model; design review, N4). It reads what the decks wrote, strictly
(model/spice.py), and builds the model's alc.Chain and the detector's |Z_V2|; it runs nothing.

AC at forced u (a voltage source holds VCTL at u; one run a value, at the loop's frequency f, one
row each, three or more values a corner):

    in    1 A of AC into ELIN:  v(ELOUT) = Z_T,  v(ELIN) = Zin,  v(V2) = Z_V2
    out   1 A of AC into ELOUT: v(ELOUT) = Zout, v(ELIN) = Z12

Drive at forced u (model/drive.py's run, shortened to about twice the set amplitude): v(ELOUT) and the
drive current i(vdm) into ELIN, and v(V2) where V2's compression is wanted, against time. Per cycle
k from `skip` on, the fundamentals give |I_1,k| = A_k and

    Z_T,1(A_k, u) = c(u) V_1,k / I_1,k        Z_V2(A_k) = c_V2 V2_1,k / I_1,k

with c the growth correction Z_T(jw)/Z_T(theta + jw) of the drive (drive.growth_correction), which
the caller works out from a fit. The first cycle, still linear, must read the AC run's Z_T at the same
u: small_db and small_deg are its distance from it, for the bench to print.
"""
from dataclasses import dataclass

import numpy as np

from . import ModelError, alc, drive, loop, spice

MIN_FORCED = 3      # AC and drive runs at three or more forced VCTL values a corner (N4)


@dataclass(frozen=True)
class ForcedAc:
    """The AC runs at forced u, one entry per u (rising)."""
    f: float
    u: np.ndarray
    zt: np.ndarray
    zin: np.ndarray
    zv2: np.ndarray
    zout: np.ndarray
    z12: np.ndarray

    def rtot(self, rx):
        """Rtot(u) = Rx + Re{Zin(u)} + Re{Zout(u)}."""
        return np.array([loop.total_resistance(rx, a, b) for a, b in zip(self.zin, self.zout)])

    def v2_spread(self):
        """max |Z_V2| / min |Z_V2| - 1 over u: near zero for a V2 ahead of the gain control."""
        mag = np.abs(self.zv2)
        return float(mag.max() / mag.min() - 1)


def _one_scale(path, width, count):
    """wrdata writes the scale (time or frequency) before each vector: every copy must be the first."""
    data = spice.table(path, width * count)
    for k in range(1, count):
        if not np.array_equal(data[:, width * k], data[:, 0]):
            raise ModelError(f"{path}: vector {k + 1} does not share the first one's scale")


def _spot(path, count, f):
    """The one row of a single-frequency AC table at f: its `count` complex values."""
    _one_scale(path, 3, count)
    freq, vectors = spice.complex_table(path, count)
    if len(freq) != 1:
        raise ModelError(f"{path}: {len(freq)} rows, expected the one frequency {f:.9g} Hz")
    if abs(freq[0] / f - 1) > 1e-9:
        raise ModelError(f"{path}: run at {freq[0]:.9g} Hz, expected {f:.9g} Hz")
    return [v[0] for v in vectors]


def read_forced_ac(runs, f):
    """runs: (u, path_in, path_out) for each forced u, in rising u; f: the runs' frequency."""
    if len(runs) < MIN_FORCED:
        raise ModelError(f"forced AC: {len(runs)} forced VCTL values, at least {MIN_FORCED} are needed")
    u = np.array([float(r[0]) for r in runs])
    if not np.all(np.isfinite(u)) or np.any(np.diff(u) <= 0):
        raise ModelError("forced AC: the forced VCTL values must be finite and rising")
    rows_in = [_spot(r[1], 3, f) for r in runs]
    rows_out = [_spot(r[2], 2, f) for r in runs]
    zt, zin, zv2 = (np.array(v) for v in zip(*rows_in))
    zout, z12 = (np.array(v) for v in zip(*rows_out))
    if np.any(zt == 0) or np.any(zv2 == 0):
        raise ModelError("forced AC: Z_T or Z_V2 reads zero (the node is not the one driven)")
    return ForcedAc(f=float(f), u=u, zt=zt, zin=zin, zv2=zv2, zout=zout, z12=z12)


@dataclass(frozen=True)
class DriveRow:
    """One drive at forced u: amplitudes A_k, growth-corrected Z_T,1(A_k), |Z_V2(A_k)| (or None), and the
    first cycle against the AC run (dB and degrees)."""
    u: float
    amps: np.ndarray
    zt1: np.ndarray
    zv2: np.ndarray
    small_db: float
    small_deg: float


def read_drive(path, u, f, correction, zt_ac, with_v2=False, v2_correction=1.0, skip=2):
    """The drive at forced u from its wrdata table: v(ELOUT), i(vdm)[, v(V2)] against time. f: the drive's
    frequency; correction: c(u), complex; zt_ac: the AC run's Z_T at this u (for small_db, small_deg)."""
    count = 3 if with_v2 else 2
    _one_scale(path, 2, count)
    t, columns = spice.real_table(path, count)
    amps, gains = drive.cycle_gains(t, columns[0], columns[1], f, skip)
    if np.any(np.diff(amps) <= 0):
        raise ModelError(f"{path}: the drive does not grow from cycle to cycle")
    zt1 = gains * complex(correction)
    zv2 = None
    if with_v2:
        _, gains_v2 = drive.cycle_gains(t, columns[2], columns[1], f, skip)
        zv2 = np.abs(gains_v2 * complex(v2_correction))
    if zt_ac == 0:
        raise ModelError("read_drive: the AC run's Z_T is zero")
    ratio = zt1[0] / complex(zt_ac)
    return DriveRow(u=float(u), amps=amps, zt1=zt1, zv2=zv2, small_db=float(20 * np.log10(abs(ratio))),
                    small_deg=float(np.degrees(np.angle(ratio))))


def chain(ac, rows):
    """alc.Chain from the AC runs and one drive row per forced u, in the same order."""
    if len(rows) != len(ac.u):
        raise ModelError(f"chain: {len(rows)} drive rows for {len(ac.u)} forced VCTL values")
    for row, u in zip(rows, ac.u):
        if abs(row.u - u) > 1e-9:
            raise ModelError(f"chain: a drive at u = {row.u:.6g} V stands where the AC run forced {u:.6g} V")
    return alc.Chain(ac.u, ac.zt, [r.amps for r in rows], [r.zt1.real for r in rows])


def v2_table(row):
    """(amps, |Z_V2|) of a drive row that read V2, for alc.Detector's zv2."""
    if row.zv2 is None:
        raise ModelError(f"v2_table: the drive at u = {row.u:.6g} V did not read V2")
    return row.amps, row.zv2
