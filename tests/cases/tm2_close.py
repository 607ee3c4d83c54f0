# TopMetal2 line 4 um beside a 6 um wide line over a 60 um run
SHAPES = [("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 10, 60, 12)]
VIOLATIONS = {"TM2.bR": 1}
WORST = 4.0
