import numpy as np

from opaldrift import decks


def linear_crossings(delay, slew, edge):
    """Crossings of a straight output edge with the given delay and 20 to 80 % slew at every point."""
    sign = 1 if edge == "rise" else -1
    delay, slew = np.asarray(delay), np.asarray(slew)
    return [[{share: delay[i, j] + sign * (share - 50) / 60 * slew[i, j] for share in decks.ECSM_LEVELS}
             for j in range(delay.shape[1])] for i in range(delay.shape[0])]
