# ==================================================================================================
# channel.py: the channel's equations, its pulse and its noise
# ==================================================================================================
import numpy as np
from scipy.integrate import solve_ivp

from spice import measure

Q_E = measure.Q_E
T_HIT = 1.5e-6                 # s, where the hit starts in a modelled record
T_END = 7.5e-6                 # s
STEP = 2e-9                    # s, the transistor benches' print step

# states: CSAIN, CSAOUT, the Cp-Rin1 node, SUM1, SH1, SUM2, SH2 (deviations from rest)
IN, OUT, X, S1, H1, S2, H2 = range(7)


class Table:
    """A measured I-V curve, I(v), and its slope."""

    def __init__(self, v, i, rest):
        order = np.argsort(v)
        self.v = np.asarray(v, float)[order]
        self.i = np.asarray(i, float)[order]
        self.rest = rest
        self.i0 = self(rest)
        self.g0 = self.slope(rest)

    def __call__(self, v):
        return np.interp(v, self.v, self.i)

    def slope(self, v):
        return float(np.interp(v, self.v, np.gradient(self.i, self.v)))

    def delta(self, dv):
        if not self.v[0] <= self.rest + dv <= self.v[-1]:
            raise ValueError(f"{self.rest + dv:.3g} V is outside the measured I-V curve")
        return float(self(self.rest + dv)) - self.i0


class Channel:
    """CSA, pole-zero, two integrators and the follower, as node equations M x' = f(x) + b i."""

    def __init__(self, p, cdet):
        self.p = p
        self.cdet = cdet
        self.rf = p["rf"]
        self.rp = p["rp"]

        # the CSA's two-port, Rf taken out of its conductances (its curve is added as a current)
        g, c = p["csa_g"].copy(), p["csa_c"].copy()
        g_f = self.rf.g0
        g -= g_f * np.array([[1, 0, -1], [0, 0, 0], [-1, 0, 1]])
        join = np.array([[1, 0], [0, 1], [0, 1]])
        self.g2 = join.T @ g @ join
        self.c2 = join.T @ c @ join

        m = np.zeros((7, 7))
        m[IN, IN] = self.c2[0, 0] + cdet
        m[IN, OUT] = self.c2[0, 1]
        m[OUT, IN] = self.c2[1, 0]
        m[OUT, OUT] = self.c2[1, 1] + p["Cp"]
        m[OUT, X] = -p["Cp"]
        m[X, OUT] = p["Cp"]
        m[X, X] = -p["Cp"]
        m[S1, S1] = -(p["Csh1"] + p["C_sum1"] + p["ota1"]["C_inn"])
        m[S1, H1] = p["Csh1"]
        m[H1, H1] = 1.0
        m[S2, S2] = -(p["Csh2"] + p["C_sum2"] + p["ota2"]["C_inn"])
        m[S2, H2] = p["Csh2"]
        m[H2, H2] = 1.0
        self.m = m
        self.m_inv = np.linalg.inv(m)
        self.b = self.m_inv[:, IN]

        self.w1 = p["ota1"]["GBW"] * 2 * np.pi / p["ota1"]["A0"]
        self.w2 = p["ota2"]["GBW"] * 2 * np.pi / p["ota2"]["A0"]

        # the follower about SH2's rest
        self.h2_rest = p["sh2_rest"]
        self.out_rest = float(np.interp(self.h2_rest, *p["follower"]))

    def currents(self, x):
        """The right-hand side f(x): every current of the node equations."""
        p = self.p
        vi, vo, vx, v1, h1, v2, h2 = x
        i_f = self.rf.delta(vo - vi)
        i_p = self.rp.delta(vo - v1)
        i_rin1 = (vx - v1) / p["Rin1"]
        return np.array([
            -(self.g2[0, 0] * vi + self.g2[0, 1] * vo) + i_f,
            -(self.g2[1, 0] * vi + self.g2[1, 1] * vo) - i_f - i_p,
            i_rin1,
            -i_rin1 - i_p - (h1 - v1) / p["Rsh1"],
            self.w1 * (-p["ota1"]["A0"] * v1 - h1),
            -(h1 - v2) / p["Rin2"] - (h2 - v2) / p["Rsh2"],
            self.w2 * (-p["ota2"]["A0"] * v2 - h2),
        ])

    def jacobian(self, x):
        p = self.p
        vi, vo, vx, v1, h1, v2, h2 = x
        gf = self.rf.slope(self.rf.rest + vo - vi)
        gp = self.rp.slope(self.rp.rest + vo - v1)
        j = np.zeros((7, 7))
        j[IN, IN] = -self.g2[0, 0] - gf
        j[IN, OUT] = -self.g2[0, 1] + gf
        j[OUT, IN] = -self.g2[1, 0] + gf
        j[OUT, OUT] = -self.g2[1, 1] - gf - gp
        j[OUT, S1] = gp
        j[X, X] = 1 / p["Rin1"]
        j[X, S1] = -1 / p["Rin1"]
        j[S1, OUT] = -gp
        j[S1, X] = -1 / p["Rin1"]
        j[S1, S1] = 1 / p["Rin1"] + gp + 1 / p["Rsh1"]
        j[S1, H1] = -1 / p["Rsh1"]
        j[H1, S1] = -self.w1 * p["ota1"]["A0"]
        j[H1, H1] = -self.w1
        j[S2, H1] = -1 / p["Rin2"]
        j[S2, S2] = 1 / p["Rin2"] + 1 / p["Rsh2"]
        j[S2, H2] = -1 / p["Rsh2"]
        j[H2, S2] = -self.w2 * p["ota2"]["A0"]
        j[H2, H2] = -self.w2
        return j

    # ------------------------------------------------------------ the pulse

    def pulse(self, q):
        """OUT against time for a charge q arriving as the benches' 10 ns hit at T_HIT."""
        amp = q / 10e-9

        def hit(t):
            s = t - T_HIT
            return amp * float(np.clip(min(s / 1e-9, (11e-9 - s) / 1e-9), 0, 1))

        def rate(t, x):
            return self.m_inv @ self.currents(x) + self.b * hit(t)

        def jac(t, x):
            return self.m_inv @ self.jacobian(x)

        x = np.zeros(7)
        pieces = []
        for start, stop, step in ((T_HIT, T_HIT + 12e-9, 0.2e-9), (T_HIT + 12e-9, T_END, 20e-9)):
            sol = solve_ivp(rate, (start, stop), x, method="Radau", jac=jac, rtol=1e-7,
                            atol=1e-10, max_step=step, dense_output=True)
            if not sol.success:
                raise ArithmeticError(f"the pulse of {q:g} C did not integrate: {sol.message}")
            pieces.append(sol)
            x = sol.y[:, -1]
        t = np.arange(0, T_END + STEP / 2, STEP)
        h2 = np.zeros_like(t)
        for sol in pieces:
            sel = (t >= sol.t[0]) & (t <= sol.t[-1])
            h2[sel] = sol.sol(t[sel])[H2]
        sh2 = self.h2_rest + h2
        sweep = self.p["follower"][0]
        if sh2.min() < sweep.min() or sh2.max() > sweep.max():
            raise ValueError(f"SH2 reaches {sh2.min():.3g} V, outside the follower's measured sweep")
        return t, np.interp(sh2, *self.p["follower"])

    def fall(self, q):
        """Amplitude (V) and peaking time (s), measured as the benches measure OUT."""
        t, out = self.pulse(q)
        _, _, amp, tpk = measure.fall(t, out, T_HIT)
        return amp, tpk

    # ------------------------------------------------------------ small signal

    def transfer(self, f, source):
        """Small-signal transfers at frequencies f: 'hit' OUT/Iin, 'csaout' OUT over a voltage held
        on CSAOUT, 'csaout_hit' CSAOUT/Iin with the shaper attached and 'csaout_alone' without."""
        jf = self.jacobian(np.zeros(7))
        follower = self.p["follower"]
        gain = float(np.interp(self.h2_rest, follower[0], np.gradient(follower[1], follower[0])))
        shaper = [X, S1, H1, S2, H2]
        g_f = self.rf.g0
        out = []
        for fk in f:
            s = 2j * np.pi * fk
            a = s * self.m - jf
            if source == "csaout":
                x = np.linalg.solve(a[np.ix_(shaper, shaper)], -a[shaper, OUT])
                out.append(gain * x[-1])
            elif source == "csaout_alone":
                c = self.c2 + np.diag([self.cdet, 0])
                g = self.g2 + g_f * np.array([[1, -1], [-1, 1]])
                out.append(np.linalg.solve(s * c + g, [1, 0])[1])
            else:
                e = np.zeros(7)
                e[IN] = 1
                x = np.linalg.solve(a, e)
                out.append(gain * x[H2] if source == "hit" else x[OUT])
        return np.array(out)


# ---------------------------------------------------------------- noise


def input_noise(f, spectra, cdets):
    """The CSA's noise at its input from its density referred to the detector current at three
    detector capacitances: i_n^2 = i_p^2 + (w (Cd + C_x))^2 e_n^2, solved at each frequency."""
    w = 2 * np.pi * f
    s = np.array(spectra) ** 2
    a = np.vander(np.asarray(cdets), 3, increasing=True)
    a0, a1, a2 = np.linalg.solve(a, s)
    e_n2 = a2 / w ** 2
    c_x = a1 / (2 * a2)
    i_p2 = a0 - a1 ** 2 / (4 * a2)
    return e_n2, c_x, i_p2


def band(f, values, lo, hi):
    sel = (f >= lo) & (f <= hi)
    if sel.sum() < 3:
        raise ValueError(f"fewer than three points between {lo:g} and {hi:g} Hz")
    return float(np.median(values[sel]))


def noise_densities(f, spectra, cdets, series, white, parallel):
    """Series e_n^2 = e_w^2 + A_f/f (least squares, relative, over the series band), the input's
    own capacitance C_x (median where the series noise is white) and the parallel white i_p^2
    (median over its band)."""
    e_n2, c_x, i_p2 = input_noise(f, spectra, cdets)
    sel = (f >= series[0]) & (f <= series[1])
    if sel.sum() < 3:
        raise ValueError(f"fewer than three points between {series[0]:g} and {series[1]:g} Hz")
    basis = np.vstack([np.ones(sel.sum()), 1 / f[sel]]).T / e_n2[sel, None]
    (e_w2, a_f), *_ = np.linalg.lstsq(basis, np.ones(sel.sum()), rcond=None)
    if e_w2 <= 0 or a_f < 0:
        raise ValueError(f"the series noise does not fit e_w^2 + A_f/f ({e_w2:.3g}, {a_f:.3g})")
    return {"e_w2": float(e_w2), "A_f": float(a_f), "C_x": band(f, c_x, *white),
            "i_p2": band(f, i_p2, *parallel)}


def output_noise(channel, f, n, e_sh2):
    """OUT's noise power density: the CSA's input noise through OUT/Iin, the shaper's (referred to
    CSAOUT) through OUT/V(CSAOUT)."""
    w = 2 * np.pi * f
    c_t = channel.cdet + n["C_x"]
    i_in2 = n["i_p2"] + w ** 2 * c_t ** 2 * (n["e_w2"] + n["A_f"] / f)
    csa = np.abs(channel.transfer(f, "hit")) ** 2 * i_in2
    shaper = np.abs(channel.transfer(f, "csaout")) ** 2 * e_sh2
    return csa, shaper


def enc(channel, f, n, e_sh2):
    """ENC in electrons, with the peak per electron from a 1 fC pulse; and the CSA's share of it."""
    csa, shaper = output_noise(channel, f, n, e_sh2)
    amp, _ = channel.fall(1e-15)
    e, _ = measure.enc(f, np.sqrt(csa + shaper), amp * Q_E / 1e-15)
    return e, measure.integrate(f, csa) / measure.integrate(f, csa + shaper)
