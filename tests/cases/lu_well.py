# N+ inside an NWell is a well tap, which LU.b leaves alone
SHAPES = [("Activ", 0, 0, 2, 2), ("NWell", -1, -1, 3, 3), ("Activ", 40, 0, 41, 1), ("pSD", 39.9, -0.1, 41.1, 1.1)]
VIOLATIONS = {}
