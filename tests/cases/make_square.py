"""Writes square_156m25.txt, the known-answer case of tests/test_edges.py.

ref and fb are 156.25 MHz trapezoids (0 to 1.2 V, 30 ps edges) in wrdata form,
sampled every 3 to 9 ps around each edge and every 150 to 400 ps between, so
linear interpolation at vdd/2 is exact. The fb rising edge lags ref by
40 ps + 0.64 ps per cycle, less 200 ps at cycle 0 and 120 ps at cycle 9.
fb falls 2.9 ns after it rises and ref 3.2 ns after.
"""

import numpy as np

PERIOD = 6.4e-9
EDGE = 30e-12
VDD = 1.2
CYCLES = 18
NEAR = 22e-12


def delays():
    lag = 40e-12 + np.arange(CYCLES) * 0.64e-12
    lag[0] -= 200e-12
    lag[9] -= 120e-12
    return lag


def trapezoid(time, rises, falls):
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip((time - rise + EDGE / 2) / EDGE, 0, 1)
        level -= np.clip((time - fall + EDGE / 2) / EDGE, 0, 1)
    return VDD * level


def main():
    rng = np.random.default_rng(7)
    ref_rise = 2.0e-9 + np.arange(CYCLES) * PERIOD
    fb_rise = ref_rise + delays()
    marks = np.sort(np.concatenate([ref_rise, ref_rise + 3.2e-9, fb_rise, fb_rise + 2.9e-9]))

    # fine steps across every edge, coarse between
    time = [0.0]
    while time[-1] < ref_rise[-1] + 1.0e-9:
        now = time[-1]
        if np.min(np.abs(marks - now)) < NEAR:
            time.append(now + rng.uniform(3e-12, 9e-12))
            continue
        following = now + rng.uniform(150e-12, 400e-12)
        ahead = marks[(marks - NEAR > now) & (marks - NEAR < following)]
        time.append(ahead[0] - NEAR + rng.uniform(0, 2e-12) if len(ahead) else following)
    time = np.array(time)

    ref = trapezoid(time, ref_rise, ref_rise + 3.2e-9)
    fb = trapezoid(time, fb_rise, fb_rise + 2.9e-9)
    with open("square_156m25.txt", "w") as out:
        out.write(" time            v(refd)         time            v(fbd)\n")
        for now, ref_value, fb_value in zip(time, ref, fb):
            out.write(f" {now:.9e}  {ref_value:.6e}  {now:.9e}  {fb_value:.6e}\n")


if __name__ == "__main__":
    main()
