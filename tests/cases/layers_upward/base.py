from layers_upward.top import LEVEL


def level():
    return LEVEL - 1
