# Listed misses

Test cases that fail and stay in, marked as expected failures with their reason.

| test | what it asks | found | why it stays failing |
|---|---|---|---|
| `tests/test_settle_power.py::test_total_current_against_the_hand_figure` | the power bench's total current within 25% of the hand figure 2 fs 8 mean(w) 0.9 V | 9.666 uA against 7.707 uA at tt, 25.4% above (pytest of 2026-12-22) | The hand figure counts only the charge of the eight selected elements' 209 fF. The bench also counts the drivers' current from VDD (0.93 uA) and the charge of each BOT net's other capacitance (to VSS, the switch and the neighbouring BOT wires), which makes the references 13% above the hand figure. `test_reference_current_against_the_hand_figure` compares the references alone and passes. |

Weaknesses found so far that have no failing case are named in the issue notes and in the
reports.
