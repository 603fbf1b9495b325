// Test input: no parameter at all
