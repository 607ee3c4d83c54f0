# TopMetal2 line 5.5 um beside a 6 um wide line over a 60 um run
SHAPES = [("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 11.5, 60, 13.5)]
VIOLATIONS = {}
