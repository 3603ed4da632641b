import numpy as np

RM = 38.194e3
CM = 4.68e-15
LM = 5048.571
C3 = 1.15e-12
F_TARGET = 32768.0


def y_matrix(z11, z12, z21, z22):
    """Pin admittance matrix from the open-circuit impedances of an AC run."""
    z = np.array([[z11, z12], [z21, z22]], dtype=complex)
    return np.linalg.inv(z)


def port_impedance(y, omega, c3=C3):
    """Impedance the motional branch sees between XIN and XOUT, C3 across the pins."""
    numerator = y[0, 0] + y[1, 1] + y[0, 1] + y[1, 0]
    determinant = y[0, 0] * y[1, 1] - y[0, 1] * y[1, 0]
    return 1.0 / (determinant / numerator + 1j * omega * c3)


def with_gm(y, gm):
    """The same pins with the amplifier's transconductance replaced by gm."""
    present = (y[1, 0] - y[0, 1]).real
    changed = y.copy()
    changed[1, 0] += gm - present
    return changed


def oscillation_frequency(z_load, lm=LM, cm=CM):
    """Root of omega*Lm - 1/(omega*Cm) + Im(Z) = 0, the load taken at that frequency."""
    x = z_load.imag
    omega = (-x + np.sqrt(x * x + 4 * lm / cm)) / (2 * lm)
    return omega / (2 * np.pi)


def crossing(function, low, high, steps=60):
    """Root of a function that is negative at low and positive at high, by bisection."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def sustaining_gm(y, omega, rm=RM):
    """Transconductance at which -Re(Z) equals Rm, found on the rising side."""
    def margin(gm):
        return -port_impedance(with_gm(y, gm), omega).real - rm
    low, high = 0.0, (y[1, 0] - y[0, 1]).real
    if margin(low) >= 0 or margin(high) <= 0:
        raise ValueError("no sustaining transconductance below the small-signal one")
    return crossing(margin, low, high)


def pin_ratio(y):
    """V(XOUT)/V(XIN) when the motional current leaves XIN and enters XOUT."""
    v = np.linalg.solve(y, np.array([-1.0, 1.0], dtype=complex))
    return v[1] / v[0]
