from . import second

WIDTH = 4


def total():
    return WIDTH + second.height()
