# Two lines beside a 12 um wide Metal2 line, 0.3 and 0.5 um away: each counts, and 0.3 um is the worst
SHAPES = [("Metal2", 0, 0, 12, 12), ("Metal2", 0, 12.5, 12, 12.8), ("Metal2", 0, -0.6, 12, -0.3)]
VIOLATIONS = {"M2.f": 2}
WORST = 0.3
