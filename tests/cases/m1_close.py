# Metal1 line 0.20 um beside a 0.5 um wide line over a 5 um run
SHAPES = [("Metal1", 0, 0, 5, 0.5), ("Metal1", 0, 0.7, 5, 0.86)]
VIOLATIONS = {"M1.e": 1}
WORST = 0.2
