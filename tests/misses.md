# Test misses

Failing test cases that stay in the suite are listed here.

| test | why it fails |
|---|---|
| tests/test_rings.py::test_gap_in_the_n_tap_ring_of_ring_dnw_fails | the ring list guards only ring_dnw's p-tap ring, so a gap in its n-tap ring passes the check |
