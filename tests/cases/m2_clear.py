# Metal2 line 0.65 um beside a 12 um wide line over a 12 um run
SHAPES = [("Metal2", 0, 0, 12, 12), ("Metal2", 0, 12.65, 12, 12.95)]
VIOLATIONS = {}
