#!/bin/sh
# DELIBERATE TEST BUG: a fake `klayout` for tests/test_verify_inputs.py, never a tool. It checks nothing: it prints
# an ERROR line as the kit's deck does when it stops, leaves an empty report where `-rd report=` points, and
# exits 1. The test puts it first on PATH to show that such a run is a failure quoting the line, never a count.
report=""
while [ $# -gt 0 ]; do
    case "$1" in
        report=*) report="${1#report=}" ;;
    esac
    shift
done
echo "DRC section"
echo "ERROR: deliberate test failure"
if [ -n "$report" ]; then
    : > "$report"
fi
exit 1
