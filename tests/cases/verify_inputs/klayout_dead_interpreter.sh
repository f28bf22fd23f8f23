#!/nonexistent/dial-peak-test/sh
# DELIBERATE TEST BUG: a fake `klayout` for tests/test_verify_inputs.py, never a tool. Its interpreter does not
# exist, so it is on PATH and executable but cannot be started (as a tool wrapper whose shell was removed). The
# test puts it first on PATH to show that such a tool is a one-line error naming it, never a Traceback.
echo "never printed"
exit 0
