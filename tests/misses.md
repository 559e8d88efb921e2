# Test misses

Failing test cases that stay in the suite are listed here.

- tests/test_mos.py, every case but the ring device of 0.63 um: a column with one contact has a
  met1 pad of 0.26 um by 0.29 um (0.0754 um2), below m1.6. The same pads of ring_dnw_narrow fail
  m1.6 and met1.6 in the kit's DRC under signoff run signoff/primitives.toml.
