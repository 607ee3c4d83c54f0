# N+ area 25 um beside the nearest substrate tie
SHAPES = [("Activ", 0, 0, 2, 2), ("Activ", 27, 0, 28, 1), ("pSD", 26.9, -0.1, 28.1, 1.1)]
VIOLATIONS = {"LU.b": 1}
WORST = 27.019
