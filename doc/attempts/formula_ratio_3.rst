formula_ratio, attempt 3: level shift of the decision gates
===========================================================

A PMOS source follower on each decision node shifted the four gates of the decision pairs down, which keeps
the off side of the decision circuit dark at the flip. The decision circuit was simulated alone between two
ideal current sinks whose ratio was ramped both ways, with ``signoff sim``.

- The flip came at 0.95 to 0.99 of the ratio at every corner.
- The shift took the low decision node to about 0 V at slow_cold, where the mirror cascode needs 0.45 V at
  1.08 V, so the preamp could no longer drive the decision circuit there.

Rejected. Just before the flip the off side conducts about exp(-(V_T - 4 U_T) / (n U_T)) of the on current at
any inversion level, 4 to 8 % at ff and 105 C, and a level shift or body bias that mends it needs headroom
that slow_cold does not have.
