#!/bin/sh
# DELIBERATE TEST BUG: a fake `klayout` for tests/test_verify_inputs.py, never a tool. It checks nothing: it replays
# the log of a real run ($DP_FAKE_LOG: every section, every rule group, "Total elapsed"), writes only the first
# half of a real report ($DP_FAKE_REPORT) where `-rd report=` points, and exits 0: a report cut short behind a
# clean log. The test puts it first on PATH to show that such a run is a failure, never a count.
report=""
while [ $# -gt 0 ]; do
    case "$1" in
        report=*) report="${1#report=}" ;;
    esac
    shift
done
cat "$DP_FAKE_LOG"
if [ -n "$report" ]; then
    size=$(wc -c < "$DP_FAKE_REPORT")
    head -c $((size / 2)) "$DP_FAKE_REPORT" > "$report"
fi
exit 0
