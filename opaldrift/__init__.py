# layers of the package, lowest first; a module imports from its own layer and those below, never in a circle
LAYERS = (
    ("facts", ("kit", "cells")),
    ("runs", ("decks", "spice", "runs")),
    ("models", ("measure", "liberty", "library")),
    ("characterisation", ("refine", "characterize")),
    ("gates", ("unseen", "playback", "paths", "adder", "synth", "convention", "supply")),
    ("build", ("build", "checks")),
    ("studies", ("sensitivity", "ring", "drift", "report", "devices")),
    ("command line", ("cli",)),
)
