"""Lock-edge search"""
import dataclasses

from sneld import lock

STEP = 0.2e9
RESOLUTION = 50e6
MOVES = 4


class EdgeError(RuntimeError):
    pass


@dataclasses.dataclass
class Edge:
    locked: float
    unlocked: float
    runs: int


def edge(locked, inside, outside, step=STEP, resolution=RESOLUTION, moves=MOVES, report=None):
    """Bracket and bisect one lock edge between a locked inside and an unlocked outside frequency.

    An end that does not hold moves by step away from the other, with the end just tried
    kept as its partner, at most moves times in all. The bracket is then halved until it
    is at most resolution wide.
    """
    if inside == outside or step <= 0 or resolution <= 0:
        raise ValueError("the ends must differ, and step and resolution must be positive")
    direction = 1.0 if outside > inside else -1.0
    runs = 0

    def trial(frequency):
        nonlocal runs
        runs += 1
        answer = bool(locked(frequency))
        if report:
            report(frequency, answer)
        return answer

    # make the inside end lock
    moved = 0
    while not trial(inside):
        if moved == moves:
            raise EdgeError(f"no lock found from {outside / 1e9:.3f} GHz inward to {inside / 1e9:.3f} GHz "
                            f"after {moves} moves of {step / 1e9:.2f} GHz")
        moved += 1
        outside, inside = inside, inside - direction * step

    # make the outside end unlock, unless the inside end moved, so the old inside is known unlocked
    if moved == 0:
        while trial(outside):
            if moved == moves:
                raise EdgeError(f"still locked at {outside / 1e9:.3f} GHz "
                                f"after {moves} moves of {step / 1e9:.2f} GHz")
            moved += 1
            inside, outside = outside, outside + direction * step

    # halve the bracket
    while abs(outside - inside) > resolution * (1 + 1e-9):
        middle = (inside + outside) / 2
        if trial(middle):
            inside = middle
        else:
            outside = middle
    return Edge(inside, outside, runs)


def outrun(time, output, fin, stop, drift_deg):
    """Output frequency over the judged window when an unlocked output outruns fin/2, else None.

    The lock detector then runs out of input crossings inside the window and raises,
    which is the one LockError that counts as unlocked. A short transient or too few
    output cycles stays an error, because an unlocked divider still free-runs and gives
    some 300 output cycles in 15 ns.
    """
    if not lock.reaches(time, stop):
        return None
    crossings = lock.rising(time, output)
    if len(crossings) < lock.CYCLES + 1:
        return None
    window = crossings[-lock.CYCLES:]
    rate = (lock.CYCLES - 1) / (window[-1] - window[0])
    if rate <= fin / 2 * (1 + drift_deg / 360 / lock.CYCLES):
        return None
    return float(rate)
