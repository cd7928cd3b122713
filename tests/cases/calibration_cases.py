"""Hand cases of the rounding SAR's landing (jelly-gm: architecture, §2.5 and §2.6; the calibration
model's eq. (1)).

Table IDEAL: Gm ∝ k0 + code with k0 = 24, scaled to 1 at code 16, so Gm(c) = (24 + c)/40 and the step
at code 16 is 1/40 = 2.5 %. The edge between codes c and c + 1 is √((24 + c)(25 + c))/40; the range
ends are Gm(0)·√(Gm(0)/Gm(1)) = 0.6·√(24/25) and Gm(31)·√(Gm(31)/Gm(30)) = 1.375·√(55/54).

Each case: (what it shows, target ratio r = Gm_needed/Gm(16), code, residual Gm(code)/Gm_needed − 1,
in range). EPS puts a target just past an edge or an end, one part in 10⁹.
"""
import math

EPS = 1e-9
IDEAL = [(24 + c) / 40 for c in range(32)]

E16 = math.sqrt(40 * 41) / 40          # edge 16|17 = 1.0124228
E0 = math.sqrt(24 * 25) / 40           # edge 0|1   = 0.6123724
E30 = math.sqrt(54 * 55) / 40          # edge 30|31 = 1.3624484
LOW_END = 0.6 * math.sqrt(24 / 25)     # 0.5878775
HIGH_END = 1.375 * math.sqrt(55 / 54)  # 1.3876731

LANDINGS = [
    ("on code 16 (mid)", 1.0, 16, 0.0, True),
    ("just above edge 16|17", E16 * (1 + EPS), 17, (41 / 40) / (E16 * (1 + EPS)) - 1, True),
    ("just below edge 16|17", E16 * (1 - EPS), 16, 1 / (E16 * (1 - EPS)) - 1, True),
    ("exactly on edge 16|17: upper code", math.sqrt(41 / 40), 17, (41 / 40) / math.sqrt(41 / 40) - 1, True),
    ("just above edge 0|1", E0 * (1 + EPS), 1, (25 / 40) / (E0 * (1 + EPS)) - 1, True),
    ("just below edge 0|1", E0 * (1 - EPS), 0, 0.6 / (E0 * (1 - EPS)) - 1, True),
    ("just above edge 30|31", E30 * (1 + EPS), 31, 1.375 / (E30 * (1 + EPS)) - 1, True),
    ("just below edge 30|31", E30 * (1 - EPS), 30, (54 / 40) / (E30 * (1 - EPS)) - 1, True),
    ("just inside the low end", LOW_END * (1 + EPS), 0, 0.6 / (LOW_END * (1 + EPS)) - 1, True),
    ("just past the low end: clipped to 0, out of range", LOW_END * (1 - EPS), 0,
     0.6 / (LOW_END * (1 - EPS)) - 1, False),
    ("just inside the high end", HIGH_END * (1 - EPS), 31, 1.375 / (HIGH_END * (1 - EPS)) - 1, True),
    ("just past the high end: clipped to 31, out of range", HIGH_END * (1 + EPS), 31,
     1.375 / (HIGH_END * (1 + EPS)) - 1, False),
    ("far below: code 0, +100 %, out of range", 0.3, 0, 1.0, False),
    ("far above: code 31, −31.25 %, out of range", 2.0, 31, -0.3125, False),
]

# A table with one large step (9 → 10 is ×4): the rounding edge is in ln Gm, √(10·40) = 20, not the
# arithmetic middle 25; a target of 22 rounds up (|ln(40/22)| = 0.598 < |ln(22/10)| = 0.788).
BIG_STEP = [1.0 + c for c in range(10)] + [40.0 + c for c in range(22)]
BIG_STEP_LANDINGS = [
    ("between the ln and arithmetic middles: upper code", 22.0, 10, 40 / 22 - 1),
    ("below the ln middle: lower code", 19.0, 9, 10 / 19 - 1),
    ("just above the ln middle", 20.0 * (1 + EPS), 10, 40 / (20 * (1 + EPS)) - 1),
    ("just below the ln middle", 20.0 * (1 - EPS), 9, 10 / (20 * (1 - EPS)) - 1),
]

# A fixed v_th half a step high at code 16, h = √(41/40): its edge 0|1 is Gm(1)/h = 0.625/√1.025
# = 0.6173310, above the ln edge 0.6123724; a target of 0.615 lands on code 0 with it and on code 1
# with the ln rule.
H16 = math.sqrt(41 / 40)
FIXED_H_CASE = (0.615, 0, 1)
