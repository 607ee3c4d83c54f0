# N+ area 15 um beside the nearest substrate tie
SHAPES = [("Activ", 0, 0, 2, 2), ("Activ", 17, 0, 18, 1), ("pSD", 16.9, -0.1, 18.1, 1.1)]
VIOLATIONS = {}
