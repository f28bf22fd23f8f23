#!/bin/sh
# DELIBERATE TEST BUG: a fake `klayout` for tests/test_verify_inputs.py, never a tool. It checks nothing: its "deck"
# stops before any rule (it prints only "DRC section"), writes a well-formed report database with no items where
# `-rd report=` points, and exits 0. The test puts it first on PATH to show that such a run is a failure, never
# a count of 0.
report=""
top=""
while [ $# -gt 0 ]; do
    case "$1" in
        report=*) report="${1#report=}" ;;
        top_cell=*) top="${1#top_cell=}" ;;
    esac
    shift
done
echo "DRC section"
if [ -n "$report" ]; then
    cat > "$report" <<XML
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>$top</top-cell>
 <categories>
 </categories>
 <items>
 </items>
</report-database>
XML
fi
exit 0
