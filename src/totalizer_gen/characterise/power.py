# ------------------------------------------------------------------
#  power.py : internal energy of a change, shared among its outputs
# ------------------------------------------------------------------


def internal(change, load, vdd, leakage):
    """Supply energy of the change less the load energy of every output that rises and
    less leakage over the window (mean of the start and end states)."""
    rising = [output for output, found in change.outputs.items() if found["edge"] == "rise"]
    leak = (leakage[change.start] + leakage[change.end]) / 2 * change.window
    return change.energy - len(rising) * load * vdd ** 2 - leak


def split(change, load, vdd, leakage):
    """{output: (edge, J)} for every switching output, each an equal share; {} when none
    switches, in which case the whole internal energy belongs to the input pin."""
    energy = internal(change, load, vdd, leakage)
    switching = sorted(change.outputs)
    return {output: (change.outputs[output]["edge"], energy / len(switching)) for output in switching}
