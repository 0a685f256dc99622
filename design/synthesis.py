"""Ideal synthesis of the CITRA feedback network, before the amplifiers are real.

T(s) = RF H(s), with H a third-order inverse Chebyshev low-pass. The feedback admittance beside RF
is F(s) = 1/T(s) - 1/RF = s CF + s C_IN B(s), and B(s) is built as the inverting biquad of Rx || Cx
into a T network (R, C1 to ground, R) in parallel with C2. That biquad fixes Q = w0 / z_T, so the
ideal resonator of B is replaced by the circuit's own and the whole network is rescaled in
frequency until f3 sits on target. Run: python3 design/synthesis.py
"""
import numpy as np
from scipy import signal

RF = 500.0
RX = 700.0
STOPBAND_DB = 27.0
CF_SHARE = 150e-12 / 120e-12   # CF over C_IN before rescaling, just above the real-zero minimum
F3_TARGET = 2.05e6


def inverse_chebyshev(f3):
    low, high = f3 * 1.01, f3 * 5
    for _ in range(80):
        edge = (low + high) / 2
        z, p, k = signal.cheby2(3, STOPBAND_DB, 2 * np.pi * edge, analog=True, output="zpk")
        w = 2 * np.pi * f3
        if abs(k * np.prod(1j * w - z) / np.prod(1j * w - p)) < 10 ** (-3 / 20):
            low = edge
        else:
            high = edge
    return z, p, k


def network(f3_ideal, c_in):
    z, p, k = inverse_chebyshev(f3_ideal)
    wz = abs(z[0].imag)
    residual = np.polysub(np.poly(p).real, k * np.poly(z).real)[:-1] / (RF * k)
    cf = CF_SHARE * c_in
    b_num = np.polysub(residual, cf * np.array([1, 0, wz ** 2])) / c_in
    zeros = sorted(abs(np.roots(b_num).real))
    b0 = b_num[2] / wz ** 2
    r = b0 * RX / 2
    c1 = 2 / (r * zeros[0])          # the low zero in the T network: Q = wz / z_T
    c2 = 1 / (r * r * c1 * wz ** 2)
    cx = 1 / (RX * zeros[1])
    return dict(CF=cf, C_IN=c_in, R=r, C1=c1, C2=c2, Cx=cx, Q=wz / zeros[0], B0=b0)


def transimpedance(f, n):
    s = 2j * np.pi * np.asarray(f)
    b = (2 * n["R"] / RX) * (1 + s * RX * n["Cx"]) * (1 + s * n["C1"] * n["R"] / 2) \
        / (s * s * n["R"] ** 2 * n["C1"] * n["C2"] + 2 * s * n["R"] * n["C2"] + 1)
    return 1 / (1 / RF + s * n["CF"] + s * n["C_IN"] * b)


def bandwidth(n):
    f = np.logspace(5, 7.3, 4000)
    t = abs(transimpedance(f, n))
    return f[np.argmax(t < t[0] / np.sqrt(2))]


def main():
    c_in = 120e-12
    n = network(2.0e6, c_in)
    scale = bandwidth(n) / F3_TARGET
    for key in ("CF", "C_IN", "C1", "C2", "Cx"):
        n[key] *= scale
    rejection = 20 * np.log10(abs(transimpedance(1e5, n)) / abs(transimpedance(6e6, n)))
    print(f"f3 = {bandwidth(n) / 1e6:.3f} MHz, rejection at 6 MHz = {rejection:.1f} dB, Q = {n['Q']:.2f}")
    for key in ("CF", "C_IN", "C1", "C2", "Cx"):
        print(f"{key:5s} = {n[key] * 1e12:7.1f} pF")
    print(f"R     = {n['R']:7.1f} ohm (T network {2 * n['R']:.0f} ohm), Rx = {RX:.0f} ohm, B(0) = {n['B0']:.3f}")


if __name__ == "__main__":
    main()
