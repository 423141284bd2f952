* Test input for tests/test_budget.py: Magic's ext2spice form of three parallel wires a b c.
.option scale=10n

C0 b a 8.71936f
C1 c b 8.71936f
C2 a SUB 4.2557f
C3 b SUB 1.17428f
C4 c SUB 4.2557f
