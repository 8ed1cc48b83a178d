formula_ratio, attempt 1: decision devices in weak inversion
============================================================

The cross-coupled and diode pairs of the decision circuit were made wide enough for weak inversion, W/L of
36 to 45 a side, in units of 2 um by 0.5 um and 3 um by 0.5 um. The decision circuit was simulated alone
between two ideal current sinks whose ratio was ramped both ways, with ``signoff sim``.

- The flip came at 0.65 to 0.70 of ln(W_B / W_A) at fast_hot, worse than the first cut's 0.79.
- Each decision node carried about 0.35 pF, which would slew for about 290 ns against the 150 ns clock to
  output.

Rejected. The design failures, under "Hysteresis not set by the width ratio", hold the analysis.
