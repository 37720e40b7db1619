def height():
    # imported here, because first imports this module at its top
    from .first import WIDTH
    return 2 * WIDTH
