# Test input for tests/test_budget.py: a spec that is not TOML.
[supply
vdd = = 1.2
