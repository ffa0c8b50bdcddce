"""Interpolator unit and sign lines"""

CODES = 64
UNITS = 16
LINE_NAMES = tuple(f"t{k}" for k in range(UNITS - 1, -1, -1)) + ("si", "sq")


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"interpolator code {code!r} is not an integer from 0 to {CODES - 1}")
    return code


def lines_of(code):
    """Unit lines t15..t0 and the sign lines (si, sq) of a code.

    Code 16q + f puts f units on the Q pair in even quadrants and 16 - f in odd
    ones, as a thermometer from t0 up. I is negative in quadrants 1 and 2, Q in
    quadrants 2 and 3.
    """
    quadrant, fine = divmod(check_code(code), UNITS)
    count = fine if quadrant % 2 == 0 else UNITS - fine
    units = tuple(int(k < count) for k in range(UNITS - 1, -1, -1))
    return units, (int(quadrant in (1, 2)), int(quadrant >= 2))


def units_on_q(units):
    """Number of units on the Q pair, for a thermometer of unit lines."""
    if len(units) != UNITS or any(level not in (0, 1) for level in units):
        raise ValueError(f"unit lines {units!r} are not {UNITS} levels of 0 or 1")
    count = sum(units)
    if tuple(units) != tuple(int(k < count) for k in range(UNITS - 1, -1, -1)):
        raise ValueError(f"unit lines {units!r} are not a thermometer from t0")
    return count


def code_of(units, signs):
    """The code whose phase a line state gives.

    A pair with no units may carry either sign, so the state between the unit
    move and the sign change of a boundary passage gives the boundary code.
    """
    count = units_on_q(units)
    if len(signs) != 2 or any(level not in (0, 1) for level in signs):
        raise ValueError(f"sign lines {signs!r} are not two levels of 0 or 1")
    negative_i, negative_q = signs
    if count == 0:
        return 32 if negative_i else 0
    if count == UNITS:
        return 48 if negative_q else 16
    quadrant = {(0, 0): 0, (1, 0): 1, (1, 1): 2, (0, 1): 3}[(negative_i, negative_q)]
    fine = count if quadrant % 2 == 0 else UNITS - count
    return UNITS * quadrant + fine


def check_update(before, after):
    """Raise unless one update changes exactly one line, and a sign line only
    while its pair carries no units before and after."""
    units, signs = before
    new_units, new_signs = after
    changed = [name for name, old, new in zip(LINE_NAMES, units + signs, new_units + new_signs)
               if old != new]
    if len(changed) != 1:
        raise ValueError(f"update changes {len(changed)} lines ({', '.join(changed) or 'none'})")
    counts = (units_on_q(units), units_on_q(new_units))
    if changed == ["si"] and counts != (UNITS, UNITS):
        raise ValueError("si changes while the I pair carries units")
    if changed == ["sq"] and counts != (0, 0):
        raise ValueError("sq changes while the Q pair carries units")


def walk(start, stop):
    """Line states from one code to another the short way round, one line per update.

    The first state is that of start and each later one follows one update. At a
    quadrant boundary the unit moves first going up and the sign first going
    down, so the pair whose sign changes carries no units on either side of it.
    Half a turn (32 codes) goes up.
    """
    code = check_code(start)
    check_code(stop)
    step = 1 if (stop - start) % CODES <= CODES // 2 else -1
    states = [lines_of(code)]
    while code != stop:
        code = (code + step) % CODES
        units, signs = states[-1]
        new_units, new_signs = lines_of(code)

        # sign first when its pair is empty now, otherwise the unit first
        sign_first = False
        if new_signs[0] != signs[0]:
            sign_first = units_on_q(units) == UNITS
        elif new_signs[1] != signs[1]:
            sign_first = units_on_q(units) == 0
        middle = (units, new_signs) if sign_first else (new_units, signs)
        for state in (middle, (new_units, new_signs)):
            if state != states[-1]:
                check_update(states[-1], state)
                states.append(state)
    return states


def levels(state, high):
    """Line voltages in LINE_NAMES order for one state."""
    units, signs = state
    return [high * level for level in units + signs]
