"""The ideal loop equations of Stiloop (architecture, section 1), states in full-scale packets.

    first order:   x[n+1] = x[n] + u[n] - y[n],                   y[n] = sgn(x[n])
    second order:  x1[n+1] = x1[n] + u[n] + t - y[n]
                   x2[n+1] = x2[n] + 0.5 * (x1[n] - 2 * y[n]),    y[n] = sgn(x2[n])

These are the references of the measurement tests; the modulator's model, with its measured
non-idealities, builds on the same lines.
"""
import numpy as np


def sgn(x):
    """The one-bit quantiser: +1 for x >= 0, else -1."""
    return 1.0 if x >= 0 else -1.0


def first_order_loop(u, x0=0.0):
    """Run the first-order loop over the inputs u from state x0; return (y, x), x[n] after step n."""
    x = x0
    ys, xs = [], []
    for un in u:
        y = sgn(x)
        x = x + un - y
        ys.append(y)
        xs.append(x)
    return np.array(ys), np.array(xs)


def second_order_loop(u, t=0.0, x1=0.0, x2=0.0):
    """Run the double-integration loop over the inputs u (trim t, in packets).

    Returns (y, x1s, x2s), the states before each step (so x1s[n] is the state that the window
    reading sees at the start of cycle n).
    """
    n = len(u)
    ys = np.empty(n)
    x1s = np.empty(n)
    x2s = np.empty(n)
    for k, uk in enumerate(u):
        y = sgn(x2)
        ys[k], x1s[k], x2s[k] = y, x1, x2
        x1, x2 = x1 + uk + t - y, x2 + 0.5 * (x1 - 2.0 * y)
    return ys, x1s, x2s


def sine(amplitude, f0, fs, n):
    """n samples of a coherent test tone, amplitude in full-scale units."""
    return amplitude * np.sin(2.0 * np.pi * f0 / fs * np.arange(n))
