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
