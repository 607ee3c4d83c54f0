# Metal1 line 0.25 um beside a 0.5 um wide line over a 5 um run
SHAPES = [("Metal1", 0, 0, 5, 0.5), ("Metal1", 0, 0.75, 5, 0.91)]
VIOLATIONS = {}
