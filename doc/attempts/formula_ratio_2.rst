formula_ratio, attempt 2: cascoded mirrors and a scan of the decision units
============================================================================

The preamp's 1:2 mirrors were cascoded, with the cascode gate from a replica stack and the diode loads at W/L
of 1, which holds the mirror gain within 1.3 to 2.5 % over the decision swing at both trip points. The
decision units were then scanned in the whole static chain of the formula bench (``benches/formula.sp``),
with ``signoff sim``.

- Units from 0.15 um to 2 um wide and 0.5 um to 6 um long gave 0.72 to 0.87 at fast_hot and 0.89 to 0.97 at
  typical.
- Every unit larger than about 0.2 um2 pushed clock to output at slow_hot past 120 ns.
- The chosen 8 and 10 units of 0.15 um by 1 um give 0.96 at typical, 0.99 at slow_cold, 0.94 to 0.95 at
  slow_hot and 0.80 at fast_hot, the best figure at fast_hot that kept clock to output.

Kept in the design, with formula_ratio unmet at fast_hot.
