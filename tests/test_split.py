# ----------------------------------------------------------------------------
# test_split.py  Sharing of points among the workers
# ----------------------------------------------------------------------------

from types import SimpleNamespace

from taucompare.characterize.common import split

NS = 1e-9


def points(*stops):
    """Points numbered in the order given, each with its window end in ns."""
    return [SimpleNamespace(index=index, stimulus=SimpleNamespace(stop=stop * NS)) for index, stop in enumerate(stops)]


def stops(groups):
    return [[round(point.stimulus.stop / NS, 9) for point in group] for group in groups]


def test_groups_balanced_by_simulated_time():
    groups = split(points(8, 7, 6, 5, 4, 3), 2)
    assert sorted(sorted(group) for group in stops(groups)) == [[3, 6, 7], [4, 5, 8]]


def test_next_point_goes_to_lighter_group_either_way():
    # 5 then 4 leaves the first group heavier, 4 + 3 then makes the second heavier
    assert sorted(sorted(group) for group in stops(split(points(5, 4, 3, 1), 2))) == [[1, 5], [3, 4]]


def test_rising_and_falling_order_give_same_grouping():
    rising, falling = points(1, 2, 3, 4, 5, 6, 7), points(7, 6, 5, 4, 3, 2, 1)
    assert sorted(map(sorted, stops(split(rising, 3)))) == sorted(map(sorted, stops(split(falling, 3))))


def test_groups_keep_point_order():
    for group in split(points(2, 9, 4, 7, 1, 8), 2):
        assert [point.index for point in group] == sorted(point.index for point in group)


def test_every_point_placed_once():
    given = points(3, 1, 4, 1.5, 5, 9, 2, 6)
    placed = [point.index for group in split(given, 3) for point in group]
    assert sorted(placed) == list(range(len(given)))


def test_one_point():
    given = points(4)
    assert split(given, 8) == [given]


def test_more_workers_than_points():
    groups = split(points(3, 2, 1), 8)
    assert len(groups) == 3
    assert all(len(group) == 1 for group in groups)
