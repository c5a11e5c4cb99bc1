# Listed misses

Test cases that fail and stay in, marked as expected failures with their reason.

None at present: every test in `tests/` passes (pytest run of 2026-12-22). Weaknesses
found so far that have no failing case yet are named in the issue notes and in the
reports (*Common-mode case of the slice pair*, section "What the rule leaves").
