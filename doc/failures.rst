=====================================
Design failures
=====================================

Each entry is a failure met while designing, with its cause and its fix.

1. Behavioural loop rings for 30 cycles
=======================================

The first behavioural loop (benches/behavioural, trim code 4, alpha = 0.4) settled with a
ring of about 30 reference cycles and a decay of about 110 ns. Each phi2 leaves master and
slave at the same voltage, and R1 C1 (10 ns) forgets only 57 % of it during phi1, so the
slave moves by alpha times 0.57 of the error each period instead of alpha. With a loop gain
of 0.28 a period the poles sat at 0.91. The 2.8 GHz run now starts at the smallest slave
(trim code 0, alpha = 0.67), which settles in about 20 periods. The trim map must be taken
from the z-domain model with this memory term in it.
