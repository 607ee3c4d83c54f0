# 40 um N+ strip with a tie at one end: the tie reaches its near half only
SHAPES = [("Activ", 0, 0, 40, 1), ("Activ", -3, 0, -2, 1), ("pSD", -3.1, -0.1, -1.9, 1.1)]
VIOLATIONS = {"LU.b": 1}
WORST = 42.0
