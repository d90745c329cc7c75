# ----------------------------------------------------------------------------
# pick.py : worst side state, leakage state and pin limits
# ----------------------------------------------------------------------------
from atvorn.char.data import DataError, finite


# ---- timing arcs -----------------------------------------------------------
def groups(arcs):
    """Arcs that share pin, output and input edge, keyed by those three."""
    found = {}
    for arc in arcs:
        found.setdefault((arc.pin, arc.output, arc.input), []).append(arc)
    return found


def slowest(arcs):
    """Delay, transition and energy tables of the slowest side state.

    The side state is chosen at each point of the grid by its delay, and
    the transition and energy at that point come from the same state."""
    if not arcs:
        raise DataError("no side state to pick from")
    first = arcs[0]
    for arc in arcs:
        if (arc.pin, arc.output, arc.input, arc.output_edge) != \
                (first.pin, first.output, first.input, first.output_edge):
            raise DataError(f"{arc.pin} {arc.input} to {arc.output} "
                            f"{arc.output_edge} does not belong with "
                            f"{first.pin} {first.input} to {first.output} "
                            f"{first.output_edge}")
    rows, columns = len(first.delay), len(first.delay[0])
    tables = {"delay": [], "transition": [], "energy": [], "side": []}
    for i in range(rows):
        for name in tables:
            tables[name].append([])
        for j in range(columns):
            where = f"{first.pin} {first.input} [{i}][{j}]"
            best = max(arcs, key=lambda arc: finite(arc.delay[i][j], where))
            for name in ("delay", "transition", "energy"):
                tables[name][i].append(
                    finite(getattr(best, name)[i][j], where))
            tables["side"][i].append(best.side)
    return tables


def sense(arcs):
    """timing_sense of a pin to an output, from every side state's arcs."""
    if not arcs:
        raise DataError("no arc to take a sense from")
    senses = {"positive_unate" if arc.input == arc.output_edge
              else "negative_unate" for arc in arcs}
    return senses.pop() if len(senses) == 1 else "non_unate"


# ---- leakage ---------------------------------------------------------------
def worst_leakage(states):
    """The leakage state with the greatest power."""
    if not states:
        raise DataError("no leakage state to pick from")
    for state in states:
        finite(state.power, f"leakage {state.state}")
    return max(states, key=lambda state: state.power)


# ---- pin limits ------------------------------------------------------------
def max_transition(index):
    """The greatest slew of the index."""
    if not index.slew:
        raise DataError("empty slew index")
    return max(finite(value, "slew index") for value in index.slew)


def max_capacitance(index):
    """The greatest load of the index."""
    if not index.load:
        raise DataError("empty load index")
    return max(finite(value, "load index") for value in index.load)


def pin_capacitance(values):
    """The greatest of several capacitances of one pin and edge."""
    if not values:
        raise DataError("no capacitance to pick from")
    return max(finite(value, "capacitance") for value in values)
