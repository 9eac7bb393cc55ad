# ------------------------------------------------------------------------------
# constraint.py    setup and hold search by seeded bisection
# ------------------------------------------------------------------------------
from ocels.characterize.cells import CharacterizeError

POINTS  = 3
STEPS   = 8
WIDENS  = 4


def bracket(passes, seed, width):
    """a failing and a passing skew around the seed, widened a fixed number of times"""
    failing, passing = seed - width, seed + width
    for _ in range(WIDENS + 1):
        if passes(passing):
            break
        failing, passing = passing, passing + width
        width *= 2
    else:
        raise CharacterizeError(f"no passing skew up to {passing:.6g} ns")
    for _ in range(WIDENS + 1):
        if not passes(failing):
            return failing, passing
        passing, failing = failing, failing - width
        width *= 2
    raise CharacterizeError(f"no failing skew down to {failing:.6g} ns")


def search(passes, seed, width, steps=STEPS):
    """the least passing skew, to within 2 * width / 2**steps of the boundary"""
    failing, passing = bracket(passes, seed, width)
    for _ in range(steps):
        middle = (failing + passing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing


def table(passes_at, rows, columns, seed, width, steps=STEPS):
    """a rows x columns table, each point seeded from its left or upper neighbour"""
    values = []
    for row in range(rows):
        values.append([])
        for column in range(columns):
            if column:
                start = values[row][column - 1]
            elif row:
                start = values[row - 1][0]
            else:
                start = seed
            values[row].append(search(lambda skew: passes_at(row, column, skew), start, width, steps))
    return values
