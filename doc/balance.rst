Balance and edge benches
========================

This page states the rules that the balance sweep and the edge benches must follow. Neither is built yet. Each rule below that came from the second design review is an open item of ``signoff/pending``.

Choice of ΔW
------------

Every point of the sweep is generated, extracted and simulated at the typical and slow corners, with the cell driven by a copy of itself and loaded by its standard load.

Every cell is scored by its worst-corner edge mismatch, the larger over the two corners of the magnitude of tpLH − tpHL. The ED product only chooses among the points whose mismatch lies within the tolerance of the best point. Scoring inverters and plain buffers by ED alone would pick a P/N ratio near the square root of the mobility ratio and leave tpLH well above tpHL (``miss:balance_score_inverters``).

Clock buffers are scored on their worst mismatch at 0.5, 1 and 2 times the standard load, and these three figures are reported with the chosen point. Two stages that share one shift cancel their imbalance at one load only, so a point balanced at the standard load alone is not enough (``miss:clkbuf_load_range``). The locked specification rows stay at the standard load.

Chain bench
-----------

The chain bench reports NAME_dcd_pct as the magnitude of the output duty cycle less the input duty cycle, in percentage points, taken at each corner before the worst corner is chosen. A signed figure would pass a maximum at any negative value, and a worst corner taken before the magnitude would hide a large negative corner behind a small positive one. The bench's own test drives it with distortion of both signs (``miss:dcd_magnitude``).
