import copy

from . import measure, paths

# the largest drain-source voltage that cornerMOSlv.lib states for its low-voltage devices
MAX_VDS = 1.5
STEPS = (0.05, 0.10)
DRIVER_SLEW = paths.FIXTURE_SLEW


class SensitivityError(measure.MeasureError):
    pass


# supply steps

def in_range(vdd, h):
    """Whether a step stays within the models' drain-source limit, and the reason when it does not."""
    top = vdd * (1 + h)
    if top > MAX_VDS + 1e-12:
        return False, (f"VDD(1+h) = {top:.4f} V passes the {MAX_VDS} V that cornerMOSlv.lib states as the largest "
                       f"drain-source voltage of its devices")
    return True, ""


def supplies(vdd, steps=STEPS):
    """The supplies of the study, nominal first, with the steps that fit the models' range and the refused ones."""
    allowed, refused = [], {}
    for h in steps:
        fits, reason = in_range(vdd, h)
        if fits:
            allowed.append(h)
        else:
            refused[h] = reason
    levels = [vdd] + [vdd * (1 + sign * h) for h in allowed for sign in (-1, 1)]
    return levels, allowed, refused


def at_supply(setup, level, requests):
    """A copy of setup at another supply. A three-state cell under test with no written pin load yet takes
    none, because the study's fixture load is the receiver chain alone."""
    varied = copy.copy(setup)
    varied.vdd = level
    varied.pin_loads = dict(setup.pin_loads)
    for cell, _ in requests:
        if cell.three_state:
            varied.pin_loads.setdefault(cell.name, {"rise": 0.0, "fall": 0.0})
    return varied


# the paper's closed form

def closed_form(alpha, vt, vdd, step_input=False):
    """S of a stage driven and loaded by an equal one; with a step input the 2 becomes 1."""
    x = vdd / vt
    if x <= 1:
        raise SensitivityError(f"VDD/VT = {x:.3f} leaves no overdrive")
    return -((alpha - 1) * x + (1 if step_input else 2)) / (x - 1)


def cascade(stages):
    """S of cascaded stages, (delay, S) each: the delay-weighted mean."""
    total = sum(delay for delay, _ in stages)
    if not stages or total <= 0:
        raise SensitivityError("no stage delay to weight")
    return sum(delay * value for delay, value in stages) / total


def simulated(delays, h):
    """S(h) by central difference from the delays at V(1-h), V and V(1+h)."""
    low, middle, high = delays
    if middle <= 0:
        raise SensitivityError(f"a delay of {middle:.4g} s at the nominal supply")
    return (high - low) / (2 * h * middle)
