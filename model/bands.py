"""Which bands a corner uses: the band calibration settles on for each ratio."""

import math

PLAN_STEP = 1.064
STEP_RANGE = (1.03, 1.10)
LOW, HIGH = 0, 15


class BandError(ValueError):
    pass


class Centres:
    """Calibrated centre frequency of each band, measured once on demand.

    `measure(band)` returns the centre frequency (Hz) at the calibrated trim
    and zero control, or None when the band fails.
    """

    def __init__(self, measure):
        self.measure = measure
        self.values = {}

    def __call__(self, band):
        if not LOW <= band <= HIGH:
            return None
        if band not in self.values:
            value = self.measure(band)
            if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise BandError(f"band {band}: centre frequency {value!r} is not a positive number")
            self.values[band] = value
        return self.values[band]

    def working(self):
        return {b: f for b, f in self.values.items() if f is not None}

    def step(self):
        return band_step(self.working())


def band_step(centres):
    """Mean ratio between adjacent band centres of {band: centre}, or the plan's for fewer than two.

    It is held within the 3 to 10 % the band plan allows, so that a pair of
    bands out of order does not send the next guess astray.
    """
    if len(centres) < 2:
        return PLAN_STEP
    low, high = min(centres), max(centres)
    step = (centres[high] / centres[low]) ** (1 / (high - low))
    return min(STEP_RANGE[1], max(STEP_RANGE[0], step))


def guess(centres, target, start):
    """First band to try for a target: from the working band nearest in frequency, or `start`."""
    good = centres.working()
    if not good:
        return start
    ref = min(good, key=lambda b: (abs(math.log(good[b] / target)), b))
    band = ref + round(math.log(target / good[ref]) / math.log(centres.step()))
    return min(HIGH, max(LOW, band))


def nearest_working(centres, band, reach=2):
    """The first working band from `band` outwards, trying first the side where bands are known to work."""
    good = centres.working()
    side = 1
    if good:
        known = min(good, key=lambda b: (abs(b - band), b))
        side = -1 if known < band else 1
    for offset in [0] + [s * d for d in range(1, reach + 1) for s in (side, -side)]:
        if centres(band + offset) is not None:
            return band + offset
    return None


def choose(centres, target, start):
    """The band whose calibrated centre lies nearest the target, found by walking from a guess.

    The walk measures the next band toward the target and moves there while
    it lies nearer. A next band that is farther but in order ends the walk,
    since every band beyond it is farther still. When the next band failed
    or lies out of order, the one after it is measured too, but only if the
    band step puts it within half a step of being nearer.
    """
    band = nearest_working(centres, guess(centres, target, start))
    if band is None:
        return None
    while True:
        centre = centres(band)
        here = abs(centre - target)
        direction = 1 if centre < target else -1
        nxt = band + direction
        if not LOW <= nxt <= HIGH:
            return band
        ahead = centres(nxt)
        if ahead is not None and abs(ahead - target) < here:
            band = nxt
            continue
        in_order = ahead is not None and (ahead - centre) * direction > 0
        beyond = nxt + direction
        if in_order or not LOW <= beyond <= HIGH:
            return band
        step = centres.step()
        predicted = centre * step ** (2 * direction)
        if abs(math.log(predicted / target)) >= abs(math.log(centre / target)) + 0.5 * math.log(step):
            return band
        there = centres(beyond)
        if there is None or abs(there - target) >= here:
            return band
        band = beyond


def bands_in_use(targets, measure, start=8, neighbours=True, guesses=None):
    """Band chosen for each target frequency, with the measured centres.

    With `neighbours`, the bands either side of each chosen band are
    measured too, and the choice is made again among them (bands that do
    not rise monotonically can hide a nearer one). `guesses` maps a target
    to a first band to try. Returns ({target: band or None}, {band: centre or None}).
    """
    if not targets:
        raise BandError("no target frequency")
    centres = Centres(measure)
    chosen = {}
    for target in sorted(targets):
        first = (guesses or {}).get(target, start)
        if guesses and target in guesses:
            centres(first)
        band = choose(centres, target, first)
        if band is not None and neighbours:
            for other in (band - 1, band + 1):
                centres(other)
            around = [b for b in (band - 1, band, band + 1) if centres(b) is not None]
            band = min(around, key=lambda b: (abs(centres(b) - target), b))
        chosen[target] = band
    return chosen, dict(centres.values)


def bands_near(targets, measure, guesses, step=PLAN_STEP, give_up=3):
    """Band chosen for each target near a first guess, with at most one band either side.

    The guess is kept when its centre lies within half a band step of the
    target; otherwise the band beside it toward the target is measured too
    (both sides when the guess fails), and the nearer one is chosen. This is
    the bounded search of the temperature ends, where the corner's choice
    is the guess. Once `give_up` bands have failed with none working, the
    rest are not run. Returns ({target: band or None}, {band: centre or None}).
    """
    if not targets:
        raise BandError("no target frequency")
    centres = Centres(measure)
    chosen = {}
    for target in sorted(targets):
        first = guesses.get(target)
        if first is None or (len(centres.values) >= give_up and not centres.working()):
            chosen[target] = None
            continue
        here = centres(first)
        if here is None:
            around = [first - 1, first + 1]
        elif abs(math.log(here / target)) > 0.5 * math.log(step):
            around = [first + (1 if here < target else -1)]
        else:
            around = []
        for band in around:
            centres(band)
        candidates = [b for b in [first] + around if centres(b) is not None]
        chosen[target] = min(candidates, key=lambda b: (abs(centres(b) - target), b)) if candidates else None
    return chosen, dict(centres.values)
