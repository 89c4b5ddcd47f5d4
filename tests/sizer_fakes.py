# Fake evaluator for sizer tests

import numpy as np


class Fake:
    """Evaluator of a function of the point, one simulation per point."""

    def __init__(self, function):
        self.function = function
        self.simulations = 0
        self.batches = []

    def evaluate(self, points):
        self.simulations += len(points)
        self.batches.append(len(points))
        return [self.function(np.array(point)) for point in points]
