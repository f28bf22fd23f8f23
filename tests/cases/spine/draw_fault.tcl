# Deliberate test bug (tests/test_spine.py): appended to a copy of the lane's generated drawing script, it stops
# the drawing with a Tcl error, as a broken generator would; the build must fail and keep draw.log.
error "deliberate-test-bug: the lane's drawing stops here"
