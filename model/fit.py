"""Rational fits of the TIA's frequency responses, never told the value inside the gap.

Z_T(s) = N(s)/D(s) with real coefficients and a zero at s = 0 (the couplings make the chain a
band-pass), complex pole pairs allowed (architecture, Model). It is fitted as Z_T(s) = s * G(s), G
strictly proper, G(s) = sum_i r_i/(s - p_i), by vector fitting: the Sanathanan-Koerner iteration
written in a partial-fraction basis (Gustavsen and Semlyen, "Rational approximation of frequency
domain responses by vector fitting"). Each pass solves one linear least-squares problem on the
weighted complex residual

    w_k * [ sum_i c_i phi_i(s_k) - H_k/s_k * sum_i c~_i phi_i(s_k) - H_k/s_k ],   w_k = |s_k/H_k|,

(the weight makes it a relative error, so the low and high skirts count as much as the peak) and
moves the poles to the zeros of sigma(s) = 1 + sum_i c~_i phi_i(s). The last pass fits the residues
to the poles found. Frequencies are scaled by w_n, the band's geometric mean, so that s near 1.

i_n^2(f) is a real density, a ratio of polynomials in x = (f/f_n)^2; it is fitted the same way
(Sanathanan-Koerner: linear least squares on P - S*Q, reweighted by the last Q), in relative error.

Every fit leaves out the gap, 130 to 170 MHz, so that what it gives at 149.3 MHz is a prediction.
"""
import math

import numpy as np

from . import GAP, ModelError


def outside_gap(f, gap=GAP):
    """The mask of frequencies a fit may see."""
    return (f < gap[0]) | (f > gap[1])


def _split(poles):
    """Real poles, and one of each complex pair (the one with a positive imaginary part)."""
    real = [p.real for p in poles if abs(p.imag) <= 1e-9 * max(abs(p), 1e-30)]
    pairs = [p for p in poles if p.imag > 1e-9 * max(abs(p), 1e-30)]
    return real, pairs


def _basis(s, real, pairs):
    """Columns of the real partial-fraction basis: 1/(s-p) for a real pole; for a pair (p, p*),
    1/(s-p) + 1/(s-p*) and j/(s-p) - j/(s-p*), so that every coefficient is real."""
    cols = [1 / (s - p) for p in real]
    for p in pairs:
        a, b = 1 / (s - p), 1 / (s - np.conj(p))
        cols += [a + b, 1j * a - 1j * b]
    return np.column_stack(cols)


def _solve(a, b):
    """Real least squares of a complex system (real and imaginary rows stacked), columns scaled."""
    ar = np.vstack([a.real, a.imag])
    br = np.concatenate([b.real, b.imag])
    scale = np.linalg.norm(ar, axis=0)
    scale[scale == 0] = 1
    x, *_ = np.linalg.lstsq(ar / scale, br, rcond=None)
    return x / scale


def _sigma_zeros(real, pairs, ctil):
    """The zeros of sigma(s) = 1 + sum c~_i phi_i(s): eigenvalues of A - b c~^T (state-space form)."""
    n = len(real) + 2 * len(pairs)
    a = np.zeros((n, n))
    bvec = np.zeros(n)
    k = 0
    for p in real:
        a[k, k], bvec[k] = p, 1
        k += 1
    for p in pairs:
        a[k:k + 2, k:k + 2] = [[p.real, p.imag], [-p.imag, p.real]]
        bvec[k] = 2
        k += 2
    return np.linalg.eigvals(a - np.outer(bvec, ctil))


def _stable(poles):
    """Unstable poles reflected into the left half-plane (the usual step of vector fitting)."""
    return np.array([complex(-abs(p.real), p.imag) for p in poles])


class ZtFit:
    """Z_T(s) = s * sum_i r_i/(s - p_i), with s scaled by w_n; N(s)/D(s) in the same scaled s."""

    def __init__(self, wn, real, pairs, coeffs):
        self.wn, self.real, self.pairs, self.coeffs = wn, list(real), list(pairs), np.asarray(coeffs)

    def __call__(self, f):
        """Z_T at real frequencies f (Hz)."""
        return self.at(2j * math.pi * np.asarray(f, dtype=float))

    def at(self, s):
        """Z_T at complex frequencies s (rad/s): the rational function continued off the jw axis."""
        x = np.atleast_1d(np.asarray(s, dtype=complex)) / self.wn
        value = x * (_basis(x, self.real, self.pairs) @ self.coeffs)
        return value if np.ndim(s) else value[0]

    def poles(self):
        """All poles in rad/s, conjugates included."""
        ps = [complex(p) for p in self.real] + [q for p in self.pairs for q in (p, np.conj(p))]
        return np.array(ps) * self.wn

    def residues(self):
        """r_i of G(s) = Z_T(s)/s in the scaled s, for the poles as listed by poles()."""
        rs = list(self.coeffs[:len(self.real)].astype(complex))
        c = self.coeffs[len(self.real):]
        for k in range(len(self.pairs)):
            r = c[2 * k] + 1j * c[2 * k + 1]
            rs += [r, np.conj(r)]
        return np.array(rs)

    def polynomials(self):
        """(N, D): real coefficients, highest power first, in the scaled s = j*w/w_n; D monic."""
        poles = self.poles() / self.wn
        den = np.poly(poles)
        num = np.zeros(1, dtype=complex)
        for i, (p, r) in enumerate(zip(poles, self.residues())):
            num = np.polyadd(num, r * np.poly(np.delete(poles, i)))
        num = np.polymul(num, [1, 0])          # the zero at s = 0
        return np.real_if_close(num, tol=1e6).real, den.real

    def as_dict(self):
        num, den = self.polynomials()
        return {"form": "Z_T(s) = N(s)/D(s) in ohm, s = j*2*pi*f/w_n (coefficients highest power first)",
                "w_n_rad_s": self.wn, "N": num.tolist(), "D": den.tolist(),
                "poles_rad_s": [[p.real, p.imag] for p in self.poles()],
                "zeros_rad_s": [[z.real, z.imag] for z in np.roots(num) * self.wn]}


def fit_zt(f, z, poles=5, passes=30, gap=GAP):
    """Fit Z_T(s) = s * G(s), G with `poles` poles, to the complex samples z at frequencies f (Hz),
    leaving out the gap. Raises ModelError if the data are unfit for it or the fit does not settle."""
    f, z = np.asarray(f, dtype=float), np.asarray(z, dtype=complex)
    if f.shape != z.shape or f.ndim != 1 or not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))):
        raise ModelError("fit_zt: frequencies and samples must be finite vectors of one length")
    keep = outside_gap(f, gap)
    if keep.sum() < 4 * poles:
        raise ModelError(f"fit_zt: {keep.sum()} samples outside the gap are too few for {poles} poles")
    if np.any(np.abs(z[keep]) == 0):
        raise ModelError("fit_zt: a sample is exactly zero")
    wn = 2 * math.pi * math.sqrt(f[keep].min() * f[keep].max())
    s = 2j * math.pi * f[keep] / wn
    g = z[keep] / s
    w = 1 / np.abs(g)
    # start: pairs spread over the band in log frequency, lightly damped; one real pole if odd
    mags = np.geomspace(s.imag.min(), s.imag.max(), poles // 2 + 2)[1:-1]
    real = [-math.sqrt(s.imag.min() * s.imag.max())] if poles % 2 else []
    pairs = [complex(-m / 50, m) for m in mags]
    for _ in range(passes):
        phi = _basis(s, real, pairs)
        a = np.hstack([phi, -g[:, None] * phi]) * w[:, None]
        x = _solve(a, g * w)
        zeros = _stable(_sigma_zeros(real, pairs, x[phi.shape[1]:]))
        new_real, new_pairs = _split(zeros)
        moved = max(abs(np.sort_complex(zeros) - np.sort_complex(
            np.array(real + [q for p in pairs for q in (p, np.conj(p))], dtype=complex))) /
            np.abs(np.sort_complex(zeros)))
        real, pairs = new_real, new_pairs
        if moved < 1e-10:
            break
    phi = _basis(s, real, pairs)
    coeffs = _solve(phi * w[:, None], g * w)
    model = ZtFit(wn, real, pairs, coeffs)
    if not np.all(np.isfinite(model(f[keep]))):
        raise ModelError("fit_zt: the fit is not finite on its own samples")
    return model


def residual_db(model, f, z, band):
    """The fit's residual on the samples inside band (Hz, Hz): (rms and largest |error| in dB of
    magnitude, largest |error| in degrees of phase)."""
    pick = (f >= band[0]) & (f <= band[1])
    if not pick.any():
        raise ModelError(f"residual_db: no samples in {band}")
    ratio = model(f[pick]) / z[pick]
    db = 20 * np.log10(np.abs(ratio))
    return math.sqrt(np.mean(db ** 2)), float(np.max(np.abs(db))), float(np.max(np.abs(np.angle(ratio, deg=True))))


class DensityFit:
    """S(f) = d + e*x + sum_i r_i/(x - q_i), x = (f/f_n)^2: a ratio of polynomials in f^2."""

    def __init__(self, fn, real, pairs, coeffs):
        self.fn, self.real, self.pairs, self.coeffs = fn, list(real), list(pairs), np.asarray(coeffs)

    def __call__(self, f):
        x = (np.atleast_1d(np.asarray(f, dtype=float)) / self.fn) ** 2 + 0j
        cols = np.column_stack([_basis(x, self.real, self.pairs), np.ones_like(x), x])
        value = (cols @ self.coeffs).real
        return value if np.ndim(f) else value[0]

    def as_dict(self):
        return {"form": "S(f) = d + e*x + sum_i r_i/(x - q_i), x = (f/f_n)^2, in A^2/Hz",
                "f_n_hz": self.fn,
                "q_real": [float(q) for q in self.real],
                "q_pairs": [[p.real, p.imag] for p in self.pairs],
                "coefficients": self.coeffs.tolist()}


def fit_density(f, density, poles=3, passes=30, gap=GAP):
    """Fit a noise density (A^2/Hz at frequencies f, Hz) as d + e*x + sum r_i/(x - q_i), x = (f/f_n)^2,
    by the same relocation of poles (in x) as fit_zt, in relative error, leaving out the gap."""
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if f.shape != density.shape or f.ndim != 1 or not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise ModelError("fit_density: frequencies and densities must be finite vectors of one length")
    if np.any(density <= 0):
        raise ModelError("fit_density: a noise density must be positive")
    keep = outside_gap(f, gap)
    if keep.sum() < 2 * poles + 4:
        raise ModelError(f"fit_density: {keep.sum()} samples outside the gap are too few for {poles} poles")
    fn = math.sqrt(f[keep].min() * f[keep].max())
    x = (f[keep] / fn) ** 2 + 0j
    y = density[keep] + 0j
    w = 1 / density[keep]
    real = list(-np.geomspace(x.real.min(), x.real.max(), poles + 2)[1:-1])
    pairs = []
    extra = lambda: np.column_stack([np.ones_like(x), x])
    for _ in range(passes):
        phi = _basis(x, real, pairs)
        a = np.hstack([phi, extra(), -y[:, None] * phi]) * w[:, None]
        sol = _solve(a, y * w)
        zeros = _sigma_zeros(real, pairs, sol[phi.shape[1] + 2:])
        # no pole on the positive real axis of x (it would be a pole at a real frequency)
        zeros = np.array([complex(-abs(z.real), z.imag) if abs(z.imag) <= 1e-9 * abs(z) else z for z in zeros])
        real, pairs = _split(zeros)
    phi = _basis(x, real, pairs)
    coeffs = _solve(np.hstack([phi, extra()]) * w[:, None], y * w)
    model = DensityFit(fn, real, pairs, coeffs)
    if not np.all(np.isfinite(model(f[keep]))):
        raise ModelError("fit_density: the fit is not finite on its own samples")
    return model


def density_residual_db(model, f, density, band):
    """rms and largest |error| of a density fit inside band, in dB of the density's square root."""
    pick = (f >= band[0]) & (f <= band[1])
    if not pick.any():
        raise ModelError(f"density_residual_db: no samples in {band}")
    ratio = model(f[pick]) / density[pick]
    if np.any(ratio <= 0):
        return math.inf, math.inf
    db = 10 * np.log10(ratio)
    return math.sqrt(np.mean(db ** 2)), float(np.max(np.abs(db)))


def _choose(candidates, target_db, limit_db, what):
    """Of (order, model, worse side's rms) tuples: the lowest order that fits within target_db, or else
    the best fit, which must lie within limit_db. The order is chosen by the residual outside the
    gap alone, never by what the fit says inside it."""
    if not candidates:
        raise ModelError(f"{what}: no fit of any order could be made")
    for c in sorted(candidates, key=lambda c: c[0]):
        if c[2] <= target_db:
            return c[0], c[1]
    n, model, worst = min(candidates, key=lambda c: c[2])
    if worst > limit_db:
        raise ModelError(f"{what}: the best fit ({n} poles) leaves {worst:.3f} dB rms beside the gap "
                         f"(at most {limit_db})")
    return n, model


def _candidates(fit_at, residual, orders, f, data, gap):
    """(order, model, worst rms residual beside the gap) for each order whose fit succeeds and whose
    residual on both sides of the gap is finite."""
    below, above = (f.min(), gap[0]), (gap[1], f.max())
    candidates = []
    for n in orders:
        try:
            model = fit_at(n)
        except (ModelError, np.linalg.LinAlgError):
            continue
        worst = max(residual(model, f, data, below)[0], residual(model, f, data, above)[0])
        if math.isfinite(worst):
            candidates.append((n, model, worst))
    return candidates


def choose_zt(f, z, orders=range(4, 21), target_db=0.01, limit_db=0.1, gap=GAP):
    """fit_zt at each order: the lowest whose rms residual on either side of the gap is within target_db
    (else the best, which must be within limit_db)."""
    candidates = _candidates(lambda n: fit_zt(f, z, poles=n, gap=gap), residual_db, orders, f, z, gap)
    return _choose(candidates, target_db, limit_db, "fit_zt")


def choose_density(f, density, orders=range(1, 11), target_db=0.1, limit_db=0.3, gap=GAP):
    """fit_density at each order, chosen as choose_zt chooses."""
    candidates = _candidates(lambda n: fit_density(f, density, poles=n, gap=gap), density_residual_db,
                             orders, f, density, gap)
    return _choose(candidates, target_db, limit_db, "fit_density")
