import pytest

from model import bands

TARGETS = [n * 250e6 for n in (16, 18, 20, 22, 24)]


def geometric(first=3.0e9, step=1.064, failed=(), swap=None):
    centre = {b: first * step ** b for b in range(16)}
    if swap:
        a, b = swap
        centre[a], centre[b] = centre[b], centre[a]
    calls = []

    def measure(band):
        calls.append(band)
        return None if band in failed else centre[band]
    return measure, centre, calls


def nearest(centre, target, failed=()):
    return min((b for b in centre if b not in failed), key=lambda b: abs(centre[b] - target))


def test_each_target_gets_its_nearest_band_and_its_neighbours():
    measure, centre, calls = geometric()
    chosen, measured = bands.bands_in_use(TARGETS, measure)
    for target in TARGETS:
        band = nearest(centre, target)
        assert chosen[target] == band
        assert {band - 1, band, band + 1} <= set(measured)
    assert len(calls) == len(set(calls))
    # 4.0 to 6.0 GHz spans about 7 bands, so far fewer than 16 are run
    assert len(calls) <= 11


def test_targets_in_either_order_give_the_same_choice():
    measure, _, _ = geometric(step=1.05)
    forward, _ = bands.bands_in_use(TARGETS, measure)
    measure, _, _ = geometric(step=1.05)
    backward, _ = bands.bands_in_use(TARGETS[::-1], measure)
    assert forward == backward


def test_failed_band_is_stepped_over():
    measure, centre, _ = geometric(failed=(8,))
    chosen, measured = bands.bands_in_use([5.0e9], measure)
    assert measured[8] is None
    assert chosen[5.0e9] == nearest(centre, 5.0e9, failed=(8,))
    assert chosen[5.0e9] != 8


def test_a_band_below_its_lower_neighbour_is_still_found():
    # band 8 runs below band 7, as in the first VCO
    measure, centre, _ = geometric(swap=(7, 8))
    target = centre[8] * 1.001
    chosen, _ = bands.bands_in_use([target], measure, start=10)
    assert chosen[target] == nearest(centre, target)


def test_no_working_band_gives_none():
    measure, _, _ = geometric(failed=tuple(range(16)))
    chosen, _ = bands.bands_in_use([5.0e9], measure)
    assert chosen[5.0e9] is None


def test_guesses_start_the_walk_and_neighbours_can_be_left_out():
    measure, centre, calls = geometric()
    guess = {5.0e9: nearest(centre, 5.0e9)}
    chosen, _ = bands.bands_in_use([5.0e9], measure, neighbours=False, guesses=guess)
    assert chosen[5.0e9] == guess[5.0e9]
    assert calls[0] == guess[5.0e9]
    assert len(calls) <= 3


@pytest.mark.parametrize("bad", [0.0, -5e9, float("nan"), "5e9"])
def test_garbled_measurement_fails(bad):
    with pytest.raises(bands.BandError):
        bands.bands_in_use([5.0e9], lambda band: bad)


def test_no_target_fails():
    with pytest.raises(bands.BandError):
        bands.bands_in_use([], lambda band: 5e9)


def test_a_pair_out_of_order_does_not_stop_the_walk_early():
    measure, centre, _ = geometric(swap=(7, 8))
    target = centre[4]
    chosen, _ = bands.bands_in_use([target], measure, start=8)
    assert chosen[target] == 4


def test_the_guess_step_stays_within_the_band_plan():
    centres = bands.Centres(lambda band: {7: 5.15e9, 8: 5.0e9, 9: 5.22e9}[band])
    for band in (7, 8, 9):
        centres(band)
    assert bands.STEP_RANGE[0] <= centres.step() <= bands.STEP_RANGE[1]


def test_bounded_search_keeps_a_close_guess_and_moves_one_band_otherwise():
    measure, centre, calls = geometric()
    target = centre[8] * 1.01
    chosen, _ = bands.bands_near([target], measure, {target: 8})
    assert chosen[target] == 8 and calls == [8]

    measure, centre, calls = geometric()
    target = centre[9] * 0.995
    chosen, _ = bands.bands_near([target], measure, {target: 8})
    assert chosen[target] == 9 and calls == [8, 9]

    measure, centre, calls = geometric(failed=(8,))
    target = centre[8]
    chosen, _ = bands.bands_near([target], measure, {target: 8})
    assert chosen[target] in (7, 9) and sorted(calls) == [7, 8, 9]
    assert bands.bands_near([target], measure, {})[0][target] is None


def test_bounded_search_gives_up_when_nothing_works():
    measure, centre, calls = geometric(failed=tuple(range(16)))
    targets = TARGETS
    guesses = {t: 4 + 2 * k for k, t in enumerate(sorted(targets))}
    chosen, _ = bands.bands_near(targets, measure, guesses)
    assert all(band is None for band in chosen.values())
    assert len(calls) <= 6


def test_the_walk_runs_no_band_beyond_one_that_is_farther_and_in_order():
    measure, centre, calls = geometric()
    target = centre[8] * 1.01
    chosen, _ = bands.bands_in_use([target], measure, start=8, neighbours=False)
    assert chosen[target] == 8 and sorted(calls) == [8, 9]


def test_a_failed_band_ahead_is_passed_only_when_the_next_could_be_nearer():
    # band 9 fails; band 10 lies two steps up, so for a target just above band 8 it is not run
    measure, centre, calls = geometric(failed=(9,))
    target = centre[8] * 1.01
    chosen, _ = bands.bands_in_use([target], measure, start=8, neighbours=False)
    assert chosen[target] == 8 and 10 not in calls
    # for a target near band 10 it is
    measure, centre, calls = geometric(failed=(9,))
    target = centre[10] * 0.99
    chosen, _ = bands.bands_in_use([target], measure, start=8, neighbours=False)
    assert chosen[target] == 10


def test_a_failed_guess_is_left_toward_the_working_bands():
    # band 12 fails and band 11 is the nearest for the target: band 13 is never run
    measure, centre, calls = geometric(failed=(12,))
    centres = bands.Centres(measure)
    centres(11)
    assert bands.nearest_working(centres, 12) == 11
    assert 13 not in calls
    # with the working bands above, the band above is tried first
    measure, centre, calls = geometric(failed=(12,))
    centres = bands.Centres(measure)
    centres(14)
    assert bands.nearest_working(centres, 12) == 13
    assert 11 not in calls
