# A cell with nothing on the layers that the rules read
SHAPES = []
EXIT = 2
