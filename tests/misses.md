# Test misses

Failing test cases that stay in the suite are listed here. None is listed at present.
