# Metal2 line 0.5 um beside a 12 um wide line over a 12 um run
SHAPES = [("Metal2", 0, 0, 12, 12), ("Metal2", 0, 12.5, 12, 12.8)]
VIOLATIONS = {"M2.f": 1}
WORST = 0.5
