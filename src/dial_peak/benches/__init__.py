"""Bench measurements: each module fills its deck in benches/<name>/, runs it and measures."""
