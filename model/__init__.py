"""limber-disc's model: the sustaining TIA as a fitted Z_T(s) and i_n^2(f), closed with the resonator.

The plan's section "Model" (architecture) and the loop conditions of "Design and Implementation of a
Transimpedance Amplifier for Disc-Like MEMS Oscillators" (thesis, section 2.2, eqs. 2-3 to 2-6):

    fit.py       Z_T(s) = N(s)/D(s), real coefficients, a zero at s = 0, fitted outside 130-170 MHz;
                 i_n^2(f) as a ratio of polynomials in f^2, fitted the same way
    noise.py     the conversions applied to a .noise run: i_n = e_n,out/|Z_T|, integrals of a density
    loop.py      the resonator's branch, Rtot, the oscillation condition, start-up margin, pulling, Leeson
    drive.py     the fundamental of a transient, and the drive at which the TIA's gain falls to Rtot
    testmode.py  the production test's conversion Z_T,test = V_TAP * Rt,DC / V_TIN and its error terms
    alc.py       the amplitude loop as an envelope model: dA/dt = A (Re{Z_T,1}(A, u) - Rtot)/(2 Lx), the
                 detector, the clamped PI filter with its fast-attack path, from rest to equilibrium;
                 its linearisation, ripple, compression, pulling and the phase noise of VCTL
    alc_inputs.py  the envelope model's inputs read from the AC and drive runs at forced VCTL
    spice.py     reading ngspice's output, strictly (a missing or garbled value raises ModelError)
    bench.py     the command bench 'model': the decks, the fits, the figures

Units are SI throughout (ohm, F, H, Hz, A, V, K).
"""

K_B = 1.380649e-23          # Boltzmann's constant, J/K
F_SPEC = 149.3e6            # the frequency of every figure of the specification, Hz

# The resonator's bench model (specification): motional branch and the electrode capacitance.
LX = 1.136                  # H
CX = 1e-18                  # F
C0 = 200e-15                # F, on each electrode (in the benches' fixture, so inside Z_T, Zin, Zout)
RX_DESIGN = 140e3           # ohm, for design
RX_FITTED = 400e3           # ohm, as fitted to the measured resonator (thesis, section 2.1.3)

# The band of the fit and the gap it leaves out (architecture, Model; review R8): 1 MHz to 3 GHz,
# run to 10^9.5 Hz so that the stop lies on both sweeps' decade grids (ngspice's .ac spreads its
# points to end on the stop frequency, its .noise steps by 10^(1/N) from the start; a stop on the grid
# makes the two sets of points the same, and the noise run's every point one of the ac run's).
FIT_BAND = (1e6, 10 ** 9.5)
GAP = (130e6, 170e6)


class ModelError(Exception):
    """A model input that is missing, garbled or out of its domain, or a fit that failed."""
