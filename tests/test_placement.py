"""Tests of the ampdac_array matrix map (larvix.placement) and of check_map."""
import copy
import json

import pytest

from larvix import placement as P


@pytest.fixture(scope="module")
def m():
    return P.build_map()


def test_map_passes_its_check(m):
    P.check_map(m)


def test_every_active_cell_has_one_owner(m):
    active = {cell: who for cell, who in m.owner.items() if cell in P.ACTIVE}
    assert len(active) == 256
    assert all(isinstance(who, str) and who in P.COUNT for who in active.values())


def test_counts(m):
    want = {"B0": 1, "B1": 2, "B2": 4, "B3": 8, "spare": 1}
    want.update({f"T{k}": 16 for k in range(1, 16)})
    assert {name: len(m.cells(name)) for name in want} == want


def test_dummy_ring(m):
    ring = {(r, c) for r in range(-1, 17) for c in range(-1, 17) if r in (-1, 16) or c in (-1, 16)}
    assert len(ring) == 68
    assert set(m.cells("dummy")) == ring


def test_segments_on_their_diagonals_with_centroid_at_centre(m):
    for k, d in enumerate(m.segment_order, 1):
        assert {(c - r) % 16 for r, c in m.cells(f"T{k}")} == {d}
        assert m.centroid(f"T{k}") == (7.5, 7.5)


def test_binary_centroids_within_half_a_cell(m):
    for name in ("B0", "B1", "B2", "B3"):
        assert all(r == c for r, c in m.cells(name))
        rc, cc = m.centroid(name)
        assert abs(rc - 7.5) <= 0.5 and abs(cc - 7.5) <= 0.5
    for name in ("B1", "B2", "B3"):
        assert m.centroid(name) == (7.5, 7.5)
    assert set(m.cells("B0") + m.cells("spare")) == {(7, 7), (8, 8)}


def test_segment_order_is_a_permutation(m):
    assert sorted(m.segment_order) == list(range(1, 16))


def test_deterministic(m):
    assert P.build_map() == m
    assert P.build_map().to_json() == m.to_json()


def test_json_rows_top_to_bottom(m):
    data = json.loads(m.to_json())
    rows = data["rows"]
    assert len(rows) == 18 and all(len(row) == 18 for row in rows)
    assert rows[16][1] == m.owner[0, 0]  # r = 0 is the second row from the bottom
    assert rows[1][16] == m.owner[15, 15]
    assert data["segment_order"] == m.segment_order


def test_chosen_order_beats_plain_order_under_quadratic_gradient(m):
    plain = P.build_map(list(range(1, 16)))
    assert P.gradient_inl(m, "quadratic") < P.gradient_inl(plain, "quadratic")
    assert P.gradient_inl(m, "linear") < 0.05
    with pytest.raises(ValueError):
        P.gradient_inl(m, "cubic")


def test_linear_gradient_cancels_in_every_segment(m):
    seg, _, _, _ = P._parts(m, lambda x, y: 0.3 * x + 0.7 * y)
    assert max(abs(s) for s in seg) < 1e-12


def damaged(m, change):
    bad = copy.deepcopy(m)
    change(bad)
    return bad


def first(m, name):
    return m.cells(name)[0]


def test_check_catches_a_cell_with_two_owners(m):
    cell = first(m, "T3")
    bad = damaged(m, lambda b: b.owner.__setitem__(cell, ["T3", "T7"]))
    with pytest.raises(ValueError, match="2 owners"):
        P.check_map(bad)


def test_check_catches_a_cell_moved_to_another_segment(m):
    cell = first(m, "T3")
    bad = damaged(m, lambda b: b.owner.__setitem__(cell, "T7"))
    with pytest.raises(ValueError, match="owns"):
        P.check_map(bad)


def test_check_catches_a_segment_cell_off_its_diagonal(m):
    a, b = first(m, "T3"), first(m, "T7")

    def swap(bad):
        bad.owner[a], bad.owner[b] = "T7", "T3"
    with pytest.raises(ValueError, match="off its diagonal"):
        P.check_map(damaged(m, swap))


def test_check_catches_a_whole_segment_off_its_diagonal(m):
    def swap(bad):
        bad.segment_order[0], bad.segment_order[1] = bad.segment_order[1], bad.segment_order[0]
    with pytest.raises(ValueError, match="off its diagonal"):
        P.check_map(damaged(m, swap))


def test_check_catches_a_gap_in_the_dummy_ring(m):
    bad = damaged(m, lambda b: b.owner.__setitem__((-1, 5), "T1"))
    with pytest.raises(ValueError, match="dummy"):
        P.check_map(bad)
    bad = damaged(m, lambda b: b.owner.pop((16, 16)))
    with pytest.raises(ValueError, match="ring"):
        P.check_map(bad)


def test_check_catches_an_asymmetric_binary_bit(m):
    b3, b2 = first(m, "B3"), first(m, "B2")

    def swap(bad):
        bad.owner[b3], bad.owner[b2] = "B2", "B3"
    with pytest.raises(ValueError, match="symmetric"):
        P.check_map(damaged(m, swap))


def test_check_catches_a_bad_segment_order(m):
    bad = damaged(m, lambda b: b.segment_order.__setitem__(0, b.segment_order[1]))
    with pytest.raises(ValueError, match="permutation"):
        P.check_map(bad)


def test_linear_gradient_inl_equals_the_hand_figure(m):
    # Only B0, half a cell off centre, is left of a linear gradient, so the worst endpoint
    # INL is (1/30) x (1 - 1/255) LSB, at code 1.
    assert P.gradient_inl(m, "linear") == pytest.approx((1 / 30) * (254 / 255), rel=1e-9)
