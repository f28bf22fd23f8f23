"""How a test holds bench checks against the open list (spec/open.yaml): every check passes, or fails as a row
of the list records; then the test is an xfail that names those rows. A listed figure that now passes fails the
test (strict): take its row off the list."""
import pytest

from dial_peak import open_list


def hold(checks) -> None:
    s = open_list.sort(checks)
    assert not s.new_fails, [(c.figure, c.measured, c.limit) for c in s.new_fails]
    assert not s.stale, f"met now, remove from spec/open.yaml: {[e.id for e in s.stale]}"
    if s.open_fails:
        pytest.xfail("open: " + ", ".join(sorted({e.id for _, e in s.open_fails})) + "\n"
                     + "\n".join(f"{c.figure}: {c.measured} (limit {c.limit})" for c, _ in s.open_fails))


def listed(entry: str, failing: bool, what: str) -> None:
    """A test's own figure that is not a bench check (a planted fault not caught, a figure the circuit no longer
    gives): failing, the open list must hold `entry`, and the test is an xfail naming it; passing, the entry must be
    gone from the list (strict, as hold)."""
    known = {e.id for e in open_list.entries()}
    if failing:
        assert entry in known, f"{what} (not on spec/open.yaml as {entry})"
        pytest.xfail(f"open: {entry}\n{what}")
    assert entry not in known, f"met now, remove from spec/open.yaml: {entry}"
