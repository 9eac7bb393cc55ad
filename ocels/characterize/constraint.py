# ------------------------------------------------------------------------------
# constraint.py    setup and hold search by seeded bisection
# ------------------------------------------------------------------------------
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

from ocels.characterize import cells

POINTS  = 3
STEPS   = 8
WIDENS  = 4

# Latch trials: first bracket, later brackets and the watch after the last edge,
# in ns and in units of the slowest transparent delay.
SEED        = 0.0
FIRST_WIDTH = 1.0
WIDTH       = 0.25
WINDOW      = 1.5

# A pulse near its least width leaves both slave nodes near ground, and a write
# 0.1 ps past the boundary finished 37 ns after the enable closed at slow. The
# pulse trials therefore watch for twice the slowest transparent delay.
PULSE_SEED   = 5.0
PULSE_WINDOW = 2.0

# A flip-flop trial watches Q for twice the delay of its quick edge after the
# later ramp, which near the boundary leaves room for a slow master to decide.
FLOP_WINDOW = 2.0

# A flip-flop's setup and hold lie within 0.7 ns of zero and mostly within
# 0.1 ns of their neighbours, so its brackets are narrow and need fewer steps
# for a resolution of some 4 ps.
FLOP_FIRST_WIDTH = 0.25
FLOP_FIRST_STEPS = 7
FLOP_WIDTH       = 0.05
FLOP_STEPS       = 5


def bracket(passes, seed, width, quantity="skew"):
    """a failing and a passing value around the seed, widened a fixed number of times"""
    failing, passing = seed - width, seed + width
    for _ in range(WIDENS + 1):
        if passes(passing):
            break
        failing, passing = passing, passing + width
        width *= 2
    else:
        raise cells.CharacterizeError(f"no passing {quantity} up to {passing:.6g} ns")
    for _ in range(WIDENS + 1):
        if not passes(failing):
            return failing, passing
        passing, failing = failing, failing - width
        width *= 2
    raise cells.CharacterizeError(f"no failing {quantity} down to {failing:.6g} ns")


def search(passes, seed, width, steps=STEPS, quantity="skew"):
    """the least passing value, to within 2 * width / 2**steps of the boundary"""
    failing, passing = bracket(passes, seed, width, quantity)
    for _ in range(steps):
        middle = (failing + passing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing


def neighbour(values, row, column, seed):
    """the result that seeds a point, that of its left neighbour or of the point above a row's start"""
    if column:
        return values[row][column - 1]
    if row:
        return values[row - 1][0]
    return seed


def tables(passes_at, count, rows, columns, seed, width, steps=STEPS, first_width=None, workers=1, quantity="skew",
           first_steps=None):
    """count tables of rows x columns, searched side by side, each point seeded from its neighbour"""
    values = [[[None] * columns for _ in range(rows)] for _ in range(count)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        running = {}

        def start(index, row, column):
            begin = neighbour(values[index], row, column, seed)
            first = not (row or column)
            wide  = first_width if first_width and first else width
            taken = first_steps if first_steps and first else steps
            future = pool.submit(search, lambda value: passes_at(index, row, column, value), begin, wide, taken,
                                 quantity)
            running[future] = (index, row, column)

        for index in range(count):
            start(index, 0, 0)
        while running:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                index, row, column = running.pop(future)
                values[index][row][column] = future.result()
                if column + 1 < columns:
                    start(index, row, column + 1)
                if not column and row + 1 < rows:
                    start(index, row + 1, 0)
    return values


def table(passes_at, rows, columns, seed, width, steps=STEPS):
    """a rows x columns table, each point seeded from its left or upper neighbour"""
    return tables(lambda index, row, column, skew: passes_at(row, column, skew), 1, rows, columns, seed, width,
                  steps)[0]
