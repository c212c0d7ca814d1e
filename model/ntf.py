"""Noise transfer function of the loop, exact between clock edges.

Time is in clock periods and levels in quantizer units.  With x1 the first
integrator (DAC1 units), x2 the charge state of C2 and u the DAC output,

    y   = x2 + kz x1 - kd u                   (Rz gives kz and kd)
    x1' = (vin - u - g y) / rc
    x2' = (x1 - ki u) / rc

where rc scales every integrator time constant.  The DACs hold the code of
sample n from n + delay to n + 1 + delay.
"""

import argparse

import numpy as np

PROPORTIONAL = 0.646   # Rz C2 / T
INNER = 1.354          # inner integral, DAC2 through C2
DIRECT = 0.875         # inner direct, DAC2 through Rz
RESONATOR = 0.01285    # Rg, int2 output back into int1


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.linalg.norm(matrix, 1)
    halvings = max(0, int(np.ceil(np.log2(norm))) + 4) if norm > 0 else 0
    scaled = matrix / 2 ** halvings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 30):
        term = term @ scaled / k
        result = result + term
    for _ in range(halvings):
        result = result @ result
    return result


def state_space(rc=1.0, resonator=RESONATOR):
    """Matrices of x' = a x + b u + source vin and of y = c x - DIRECT u."""
    if not rc > 0:
        raise ValueError("rc must be positive")
    a = np.array([[-resonator * PROPORTIONAL, -resonator], [1.0, 0.0]]) / rc
    b = np.array([-1.0 + resonator * DIRECT, -INNER]) / rc
    source = np.array([1.0, 0.0]) / rc
    c = np.array([PROPORTIONAL, 1.0])
    return a, b, source, c


def loop_filter(z, rc=1.0, delay=0.5, resonator=RESONATOR):
    """Discrete-time loop filter L(z), with y = -L v at the sampling instants."""
    if not 0 < delay < 1:
        raise ValueError("delay must lie between 0 and 1 clock")
    a, b, _, c = state_space(rc, resonator)

    def hold(duration):
        augmented = np.zeros((3, 3))
        augmented[:2, :2] = a * duration
        augmented[:2, 2] = b * duration
        step = expm(augmented)
        return step[:2, :2], step[:2, 2]

    # from n to n + delay the previous code drives the DACs, then this one
    early_state, early_input = hold(delay)
    late_state, late_input = hold(1 - delay)
    transition = late_state @ early_state
    previous = late_state @ early_input
    z = complex(z)
    response = c @ np.linalg.solve(z * np.eye(2) - transition, late_input + previous / z) - DIRECT / z
    return -response


def ntf(z, rc=1.0, delay=0.5):
    return 1 / (1 + loop_filter(z, rc, delay))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.ntf", description="NTF gain at fs/2, fs/4 and 1 MHz")
    parser.add_argument("--rc", type=float, nargs="*", default=[1.0, 0.80, 1.23, 1.0, 1.0])
    parser.add_argument("--delay", type=float, nargs="*", default=[0.5, 0.5, 0.5, 0.55, 0.45])
    args = parser.parse_args(argv)
    if len(args.rc) != len(args.delay):
        parser.error("give as many delays as RC values")
    print(f"{'rc':>5} {'delay':>6} {'fs/2':>6} {'fs/4':>6} {'1 MHz (dB)':>11}")
    for rc, delay in zip(args.rc, args.delay):
        inband = abs(ntf(np.exp(2j * np.pi / 128), rc, delay))
        print(f"{rc:5.2f} {delay:6.2f} {abs(ntf(-1, rc, delay)):6.2f} {abs(ntf(1j, rc, delay)):6.2f} "
              f"{20 * np.log10(inband):11.1f}")


if __name__ == "__main__":
    main()
