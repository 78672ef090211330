Design failures
===============

Each entry gives what failed, the run that showed it, the cause and the fix.

Temperature sweep of the core stalls at -40 C
---------------------------------------------

``dc temp`` on the first core deck stopped at its first point with "Timestep too
small" in the npn13G2 instances, at typical (``tools/blocksim
benches/blocks/core_dc.sp typical``, before ``selft=0``). The npn13G2 model
carries a self-heating node, and at a few microamps and -40 C its operating point
did not converge. Self-heating at 6 uA and 1 V is below 0.1 K, so every npn in
bgr_core has ``selft=0``. The sweep then runs from 125 C down to -40 C in 5 C
steps at all three corners.
